# Review table

One row for each finding of "Design review of the architecture" (its findings table, R1-R11, and
the table of its section "Feasibility simulation at 1.2 V", P1-P7): the finding in short, the test
or run that covers it, and its result. A row whose cover is not built yet names the issue that
brings it.

## Design review of the architecture

| # | finding | covered by | result |
|---|---|---|---|
| R1 | A pMOS surround inverter on Vp+ has no bias point at 1.2 V: lv nMOS leakage lifts Vp+, and the pMOS draws 4x to 400x the static-current limit | hand-analysis DC headroom table; schematic static bench at all five corners | not yet: issue 3 (hand analysis) |
| R2 | Mr's well tied to the floating node leaks through a well diode that Magic does not extract | leak analysis summing every current into the floating node | not yet: issue 3 (hand analysis) |
| R3 | A single tile with `r_e`, `r_n` open cancels its own signal, so no event fires | single-pixel benches holding `r_e`, `r_n` at the quiescent Vs of a first .op; the remaining surround error in the analysis | not yet: issue 3 (hand analysis) |
| R4 | A wildcard pending row hides a later regression of an item it covers | `signoff/pending` narrowed to one row per gallery cell and check, no wildcard; `signoff lock`, run inside `signoff run signoff/bohprim.toml`, refuses a row the locked list does not allow | `bash .ci/run` on a clean clone, 2026-12-20: lock passed (3 of 3), the sign-off ended SIGNOFF OPEN with one row, `bohprim:spec:run` (the gallery has no characterisation row yet) |
| R5 | A fault that names a row it cannot move is no test | hand analysis naming, for each fault, the item that crosses a limit at some corner | not yet: issue 3 (hand analysis) |
| R6 | Floating-point rule checks misjudge values exactly at a rule | all rules and parameters in integer nanometres; `tests/tcl/test_rules.tcl` and `tests/tcl/test_options.tcl`, with cases exactly at each limit and one grid step past it; `tests/tcl/test_pair.tcl` and `test_mirror.tcl` on the procs, for each MOS type | `bash .ci/run` on a clean clone, 2026-12-20: all Tcl tests passed (163 passed, 0 failed) |
| R7 | CI runs past 60 min on 2 cores | a timed 2-core run, its table in `docs/budget.md` | not yet: the budget issue, after the pixel layout |
| R8 | The space constant cannot be judged in a 5x5 array with open edges | a DC 1-D chain of at least 41 tiles against L = 1/sqrt(RG) | not yet: issue 3 (hand analysis) |
| R9 | Three of the planned steps do not fit one three-hour issue | the order of work split into issues that each close one check | not yet: the plan, section "Order of work" |
| R10 | `vs_w` and `vs_s` are one net drawn as two ports, which LVS cannot match | one port `vs` labelled on the west and south edges; LVS of the tile | not yet: the pixel layout issue |
| R11 | The bandwidth formula leaves out kappa and overstates g_m 1.3-1.45x | g_m = kappa I_ph / U_T with kappa from a named .op; comparison at 1 nA and 0.5 nA | not yet: issue 3 (hand analysis) |
| P1 | Gate tunnelling through thin oxide into the floating node breaks the leak row | thick-oxide Mdp and Mr; leak analysis listing every current into the node | not yet: issue 3 (hand analysis) |
| P2 | Off-state leakage of narrow lv nMOS breaks the static-current row at ff_85 | per-branch current budget at every corner | not yet: issue 3 (hand analysis) |
| P3 | ON and OFF thresholds leave 15-45 % at some corners and light levels | thresholds centred in the analysis at every corner, at 1 and 25 nA | not yet: issue 3 (hand analysis) |
| P4 | Too little photoreceptor headroom at ff_85 for the cascode | the headroom table of R1 | not yet: issue 3 (hand analysis) |
| P5 | Event-heavy benches stop with "Timestep too small" | latching event stage; shared, fixed simulator options; each bench run at all five corners before it gates | not yet: the benches issue |
| P6 | Capacitor area, and a loop gain of about 11 where 20 was meant | sizes from C2 as one unit; the open-loop gain needed, stated in the analysis | not yet: issue 3 (hand analysis) |
| P7 | What the rough pixel showed working: latency, a quiet uniform array, a small threshold spread | latency benches and array benches at all corners | not yet: the benches issue (latency) and the array benches issue |

## Cases from a second review of the plan

| case | what it is | covered by | result |
|---|---|---|---|
| 1 | A pixel whose self-timed reset fails passes every row: each bench forces a reset through `rst` before it measures, so a pixel that never resets itself after an event, or hangs half-reset, is never seen | the bench with `rst` inactive that requires every successive event within 15-45 % of the photocurrent at the previous self-timed reset is the planned cover | not built yet: the self-timed reset and its bench come with the pixel schematic issue |
