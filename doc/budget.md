# CI time budget

CI runs `bash .ci/run` (the README's `make test`) on a 2-core machine and must end within 60
minutes. The figures below come from one run of `bash .ci/run` on a clean clone of main beside a
copy of `shared/`, with an empty HOME, pinned to two cores of this 8-core machine with
`taskset -c 0,7`. The run named in each section is the run at commit 21eb5e4, 2026-12-21, which took 18.2 minutes.

## 1. Time per part

The table gives the wall time of each part as `tests/run_all.sh` prints it (`run_all: PART took
N s`). The set-up is the rest of the total, and it installed nothing on this machine. On a
fresh machine its apt and PyPI installs come on top.

| part | wall (s) | wall (min) |
|---|---|---|
| set-up (`.ci/install`) and start | 2 | 0.0 |
| gallery build | 25 | 0.4 |
| guard ring check | 0 | 0.0 |
| Tcl tests | 37 | 0.6 |
| bohprim sign-off | 159 | 2.6 |
| netlists and bias set | 1 | 0.0 |
| csdvs sign-off | 820 | 13.7 |
| analysis tests | 4 | 0.1 |
| analysis files and Python tests | 44 | 0.7 |
| total | 1092 | 18.2 |

## 2. The csdvs sign-off by testbench

The csdvs sign-off runs two simulations at a time. The table gives the CPU time of each
testbench's runs, each run timed from its deck to the end of its log in the run folders of
`build/signoff/csdvs/spec/`. The faults check re-simulates the one row that each fault must fail,
one fault to a core.

| testbench | runs | mean per run (s) | CPU (s) |
|---|---|---|---|
| latency | 10 | 9.1 | 91 |
| leak | 5 | 15.1 | 76 |
| rearm | 5 | 27.2 | 136 |
| static | 5 | 4.4 | 22 |
| threshold | 10 | 5.4 | 54 |
| threshold, mismatch | 200 | 5.3 | 1062 |
| threshold_slow | 3 | 8.0 | 24 |
| all testbenches | 238 | | 1465 |

The spec check took 739 s of wall time and the faults check 79 s.

## 3. Faults

Each fault entry is timed below from the first to the last file of its folder under
`build/signoff/NAME/faults/`, in the run of section 1. The copy of the project before each
build is not counted. The csdvs faults run one to a core, and so do the bohprim ones.

| configuration | fault | must fail | runs | time (s) |
|---|---|---|---|---|
| bohprim | cut_spacing        | drc:gal_pair_cmp/V1.b        | one DRC       | 37 |
| bohprim | missing_guard_ring | make guardcheck              | one check     | 19 |
| bohprim | open_top_plate     | lvs:gal_capcc_2              | one LVS       | 57 |
| csdvs   | cdiff_10to1        | spec:threshold_on/schematic  | 10 threshold  | 55 |
| csdvs   | cmp_mirror_on      | spec:latency_on/schematic    | 5 latency     | 39 |
| csdvs   | cmp_mirror_off     | spec:latency_off/schematic   | 5 latency     | 39 |

## 4. Before and after

One threshold run at tt_27 and 1 nA, timed three times on one core of this machine, took 15.8 to
16.8 s with both ramps in one 16.2 ms transient, and 5.4 to 5.6 s with each ramp ending at its
event. Every threshold of the ten corner and photocurrent cases moved by 0.09 contrast points
or less. The same `bash .ci/run` under `taskset -c 0,1` took 29 minutes 20 seconds at commit
3f4f08a (the end of the guard-ring work), against the 18.2 minutes of section 1. Since that
run, `analysis/measure.tcl --check` also simulates the reset charge at each corner, 15 s of one
core for each of the five.

## 5. Projected lines

The lines below are not measured. They add to the measured total what the layout issues will
bring, each from the limit that the plan sets for it or from the nearest measured part. Once
the pixel has a layout, its extracted netlist takes the place of the schematic in every
single-pixel row, so those runs are not added twice.

| line | basis | wall on 2 cores (min) |
|---|---|---|
| measured total | section 1 | 18.2 |
| extracted pixel in the single-pixel rows | the 238 runs at 8 s a threshold run on the extracted netlist, the plan's limit, against 5.3 s on the schematic (x 1.5 on 12.3 min of spec) | +6.2 |
| pixel and array build, DRC, LVS and extraction | the plan's limit | +8.0 |
| layout faults (open_top_plate, on_off_short, cut_spacing, missing_guard_ring on the pixel) | each a copy, a build and one check, as the three gallery faults take 1.3 min together | +4.0 |
| array testbenches (array_uniform, array_centre) | 10 runs at the plan's limit of 3 min, two at a time | +15.0 |
| projected total | | 51.4 |

The projection leaves 8.6 minutes of the 60 for the set-up on a fresh machine, which installs
the apt and PyPI packages and was not timed here. The array line is the largest and rests on a
limit that no run has tested yet. The first layout issue that extracts the pixel times one
extracted threshold run and one array run, and this table is measured again then.
