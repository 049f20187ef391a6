# CI time budget

CI runs `bash .ci/run` (the README's `make test`) on a 2-core machine and must end within 60
minutes. The figures below come from one run of `bash .ci/run` on a clean clone of main beside a
copy of `shared/`, with an empty HOME, pinned to two cores of this 8-core machine with
`taskset -c 0,7`. Every section takes its figures from the run at commit 1e78a5e, 2026-12-21,
which took 18.3 minutes.

## 1. Time per part

The table gives the wall time of each part as `tests/run_all.sh` prints it (`run_all: PART took
N s`). The set-up is the rest of the total, and it installed nothing on this machine. On a
fresh machine its apt and PyPI installs come on top.

| part | wall (s) | wall (min) |
|---|---|---|
| set-up (`.ci/install`) and start | 1 | 0.0 |
| gallery build | 25 | 0.4 |
| guard ring check | 1 | 0.0 |
| Tcl tests | 42 | 0.7 |
| bohprim sign-off | 139 | 2.3 |
| netlists and bias set | 1 | 0.0 |
| csdvs sign-off | 773 | 12.9 |
| analysis tests | 7 | 0.1 |
| analysis files and Python tests | 111 | 1.9 |
| total | 1100 | 18.3 |

## 2. The csdvs sign-off by testbench

The csdvs sign-off runs two simulations at a time. The table gives the CPU time of each
testbench's runs, each run timed from its deck to the end of its log in the run folders of
`build/signoff/csdvs/spec/`. The faults check re-simulates the one row that each fault must fail,
one fault to a core.

| testbench | runs | mean per run (s) | CPU (s) |
|---|---|---|---|
| latency | 10 | 8.2 | 82 |
| leak | 5 | 12.4 | 62 |
| rearm | 5 | 19.6 | 98 |
| static | 5 | 3.1 | 15 |
| threshold | 10 | 4.3 | 43 |
| threshold, mismatch | 200 | 5.2 | 1045 |
| threshold_slow | 3 | 6.0 | 18 |
| all testbenches | 238 | | 1363 |

The spec check took 687 s of wall time and the faults check 85 s.

## 3. Faults

Each fault entry is timed below from the first to the last file of its folder under
`build/signoff/NAME/faults/`, in the run of section 1. The copy of the project before each
build is not counted. The csdvs faults run one to a core, and so do the bohprim ones.

| configuration | fault | must fail | runs | time (s) |
|---|---|---|---|---|
| bohprim | cut_spacing        | drc:gal_pair_cmp/V1.b        | one DRC       | 31 |
| bohprim | missing_guard_ring | make guardcheck              | one check     | 19 |
| bohprim | open_top_plate     | lvs:gal_capcc_2              | one LVS       | 44 |
| csdvs   | cdiff_10to1        | spec:threshold_on/schematic  | 10 threshold  | 61 |
| csdvs   | cmp_mirror_on      | spec:latency_on/schematic    | 5 latency     | 37 |
| csdvs   | cmp_mirror_off     | spec:latency_off/schematic   | 5 latency     | 46 |

## 4. Before and after

One threshold run at tt_27 and 1 nA, timed three times on one core of this machine, took 15.8 to
16.8 s with both ramps in one 16.2 ms transient, and 5.4 to 5.6 s with each ramp ending at its
event. Every threshold of the ten corner and photocurrent cases moved by 0.09 contrast points
or less. The same `bash .ci/run` under `taskset -c 0,1` took 29 minutes 20 seconds at commit
3f4f08a (the end of the guard-ring work), against the 18.3 minutes of section 1. In between,
`analysis/measure.tcl --check` came to simulate the reset charge at each corner, 15 s of one
core for each of the five, which is most of the last part of section 1.

## 5. Projected lines

The lines below are not measured. They add to the measured total what the layout issues will
bring, each from the limit that the plan sets for it or from the nearest measured part. Once
the pixel has a layout, its extracted netlist takes the place of the schematic in every
single-pixel row, so those runs are not added twice.

| line | basis | wall on 2 cores (min) |
|---|---|---|
| measured total | section 1 | 18.3 |
| extracted pixel in the single-pixel rows | the 238 runs at 8 s a threshold run on the extracted netlist, the plan's limit, against 5.2 s on the schematic (x 1.5 on 11.5 min of spec) | +5.7 |
| pixel and array build, DRC, LVS and extraction | the plan's limit | +8.0 |
| layout faults (open_top_plate, on_off_short, cut_spacing, missing_guard_ring on the pixel) | each a copy, a build and one check, as the three gallery faults take 1.3 min together | +4.0 |
| array testbenches (array_uniform, array_centre) | 10 runs at the plan's limit of 3 min, two at a time | +15.0 |
| projected total | | 51.0 |

The projection leaves 9.0 minutes of the 60 for the set-up on a fresh machine, which installs
the apt and PyPI packages and was not timed here. The array line is the largest and rests on a
limit that no run has tested yet. The first layout issue that extracts the pixel times one
extracted threshold run and one array run, and this table is measured again then.
