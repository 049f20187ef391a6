# CI time budget

CI runs `bash .ci/run` (the README's `make test`) on a 2-core machine and must end within 60
minutes. The figures below come from one run of `bash .ci/run` on a clean clone of main beside a
copy of `shared/`, with an empty HOME, pinned to two cores of this 8-core machine with
`taskset -c 0,7`. The run named in each section is RUN_NAME.

## 1. Time per part

The table gives the wall time of each part as `tests/run_all.sh` prints it (`run_all: PART took
N s`). The set-up is the rest of the total, and it installed nothing on this machine. On a
fresh machine its apt and PyPI installs come on top.

PART_TABLE

## 2. The csdvs sign-off by testbench

The csdvs sign-off runs two simulations at a time. The table gives the CPU time of each
testbench's runs, each run timed from its deck to the end of its log in the run folders of
`build/signoff/csdvs/spec/`. The faults check re-simulates the one row that each fault must fail,
one fault to a core.

BENCH_TABLE

## 3. Projected lines

The lines below are not measured. They add to the measured total what the layout issues will
bring, each from the limit that the plan sets for it or from the nearest measured part. Once
the pixel has a layout, its extracted netlist takes the place of the schematic in every
single-pixel row, so those runs are not added twice.

PROJECTED_TABLE
