# bohprimitives

**bohprim** is a Tcl library of Magic layout primitives for the IHP SG13G2 1.2 V CMOS PDK. Each
primitive is one proc that draws its cell through the PDK's own device generators, writes an
xschem symbol and a SPICE stub beside it, and refuses a parameter outside the PDK's rules with an
error that names the rule. The library is proved on a real block, the pixel of a center-surround
dynamic vision sensor (csdvs) with fast ON/OFF comparators, whose specification is
`signoff/csdvs.limits.toml`.

Six primitives are built. `bohprim::pair` and `bohprim::mirror` draw matched pairs and current
mirrors, `bohprim::guardring` draws a tap ring around a placed cell, `bohprim::capcc` draws the
common-centroid MIM array, and `bohprim::photodiode` and `bohprim::rhigh` draw the pixel's
photodiode and surround resistor. Fourteen gallery cells and 58 size cells are signed off for DRC,
LVS and extraction in CI, and the project's own rule check (`make guardcheck`) requires a guard
ring around every listed cell. The hand analysis of the pixel at 1.2 V (section 5) sets its
operating point, sizes and the expected value of every row. The pixel and its bias cell are drawn
as xschem schematics, and five single-pixel testbenches hold the schematic to rows 1, 3, 4 and 6
and to the self-timed reset at all five corners (section 6). The layout of the pixel, the array
and their rows stand in `signoff/pending`.

## 1. Gallery

The gallery holds typical instances of each primitive, among them the pair and mirror of the
example commands of section 3. These are not the pixel's comparator devices, which are single
sg13_hv_pmos 1.5/1.5 um inputs against Mdp with sg13_hv_nmos 1/4 um sinks (`doc/analysis.md`
section 3), so the gallery's pair offset and mirror rows do not cover the pixel's threshold
spread. The table gives each cell and the bounding box of the GDS that `make gallery` built on
2026-12-20, read with KLayout. The products of these sizes are the `CELL.area_um2` figures of
`signoff run signoff/bohprim.toml`.

| cell | what it is | size (um) |
|---|---|---|
| gal_pair_cmp   | input pair of the example, sg13_lv_pmos 1.5/3.2 um, 2 fingers each, ABBA, 1 dummy each end | 25.735 x 5.350 |
| gal_pair_abab  | sg13_lv_nmos 1/1 um, 2 fingers each, ABAB (not common-centroid)                            | 10.625 x 4.290 |
| gal_pair_2d    | sg13_lv_nmos 1/1 um, 4 fingers each, ABBA over BAAB                                        | 12.165 x 8.220 |
| gal_pair_hv    | sg13_hv_pmos 0.5/0.5 um, 2 fingers each, ABBA                                              | 12.015 x 5.155 |
| gal_mirror_n11 | bias mirror of the example, sg13_lv_nmos 1/2 um units, ratio 1:1                           | 16.525 x 4.295 |
| gal_mirror_n14 | sg13_lv_nmos 1/2 um units, ratio 1:4                                                       | 30.805 x 4.295 |
| gal_mirror_p21 | sg13_lv_pmos 1/2 um units, ratio 2:1                                                       | 23.705 x 4.850 |
| gal_cmp_ring   | gal_cmp_pair (the pair above, its own cell) placed in a ptap ring                          | 26.875 x 6.490 |
| gal_nring      | gal_nring_pair (sg13_lv_nmos 1/1 um, 2 fingers each, ABBA) in an ntap ring and its n-well  | 12.855 x 7.030 |
| gal_capcc_2    | MIM array 20:1 of 2.2 um units, 3 rows, a dummy column at each end                         | 37.960 x 18.480 |
| gal_capcc_3    | MIM array of the pixel's C1, Ch and C2 (60, 58, 3 units of 2.2 um), 7 rows                 | 80.200 x 30.040 |
| gal_photodiode | the pixel's photodiode, dantenna 4 x 4 um in a ptap ring                                   | 5.080 x 5.080 |
| gal_rhigh_1    | rhigh, one 0.5 x 34.14 um segment along the 35 um pixel pitch                              | 0.900 x 35.360 |
| gal_rhigh_2    | rhigh, two such segments in series                                                         | 2.220 x 35.360 |

The size cells hold each MOS type at its minimum L and at its minimum W, each with `-dummies` 0,
1 and 2, a pair at the minimum W and L together, and pairs at 0.44 um and 0.43 um either side of
the width under which the pads move out (section 4). They also hold the cells of the random draws
that once broke a rule, pairs of every type whose rows break their diffusion a different number
of times, a capacitor array whose third capacitor has a one-unit partial column at its minimum
`-size`, ntap rings at their minimum space around pMOS cells, and ptap rings around nMOS cells
and a photodiode.
`gallery/sizes.spice` holds their LVS references, written apart from the layout code.

## 2. Set-up and commands

The machine needs the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, Netgen, KLayout (with
`$PYTHON_EXE`, a Python that has the klayout module), ngspice, xschem, tcllib and **`signoff`**,
the sign-off command of this machine. Both commands below first run `.ci/install`, which installs
what comes from Debian's packages and PyPI (make, rsync, tcl, tcllib, pytest) and checks that the
rest is on PATH. On a fresh machine of this kind these two commands do all the set-up.

| command | what it does |
|---|---|
| `make gallery` | draws every gallery and size cell into `build/gallery/` (`.mag`, `.sym`, `.spice`) and `build/gds/`, and a picture of each gallery cell into `build/png/` |
| `make test`    | everything CI runs, with a closing line "N passed, N failed" (section 2.1) |

Four more commands serve the hand analysis and the schematics. The products of the first three
are committed.

| command | what it does |
|---|---|
| `make devices`  | measures the device, PDK and reset charge table `analysis/devices.tcl` at the five corners with the ngspice decks of `analysis/decks/` and the pixel netlist, after `make netlists` |
| `make bias`     | renders `bias/typ.tcl` into `build/bias/typ.spice` (.param lines) and `build/bias/typ.json` |
| `make analysis` | writes `doc/analysis.md` and prints the expected figure and margin of every row at every corner |
| `make netlists` | netlists `xschem/*.sch` into `build/netlist/CELL.spice` and `benches/*.sch` into `build/benches/NAME.spice` with xschem and the PDK's xschemrc |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason, and it is not a sign-off.
CI runs `bash .ci/run`, which is `make test` with an empty HOME. `make lock` copies the locked
specification from the shared folder (a developer's step that CI never runs), and `make clean`
removes `build/`.

### 2.1 What make test runs

The steps run in the order below, and each counts towards the closing line.

| step | what it checks |
|---|---|
| gallery and pictures     | every gallery and size cell drawn from source |
| `make guardcheck`        | a guard ring around every listed cell of the built GDS |
| Tcl tests in Magic       | `tests/tcl/`, among them an xschem netlist of every gallery symbol |
| `signoff run signoff/bohprim.toml` | DRC, LVS and extraction of every gallery and size cell, the gallery's characterisation rows and its planted faults |
| netlists and bias set    | the schematics and testbenches netlisted, the bias set rendered |
| `signoff run signoff/csdvs.toml` | the single-pixel rows on the schematic at the five corners, and its planted faults |
| analysis tests           | `tests/analysis/`, with the comparisons of the hand analysis with ngspice and with the testbench figures |
| generated files          | `analysis/devices.tcl` and `doc/analysis.md` equal what their generators write |
| Python tests             | `tests/py/` |
| open rows                | `signoff/pending` printed |

## 3. Primitives

The procs run inside `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`.

    lappend auto_path /path/to/bohprimitives/bohprim
    package require bohprim
    bohprim::pair Mcmp -type sg13_lv_pmos -w 1.5 -l 3.2 -fingers 2 -centroid ABBA -dummies 1 -dir build
    bohprim::mirror Mb -type sg13_lv_nmos -ratio {1 1} -dummies 1 -dir build
    cellname create Mcmp_ring
    load Mcmp_ring
    getcell Mcmp
    bohprim::guardring -around Mcmp -type ptap -dir build
    bohprim::capcc Cdiff -unit cap_cmim -ratio {20 1} -dummies 1 -dir build
    bohprim::photodiode Dpd -w 4 -l 4 -dir build

Every option is judged before anything is drawn. A refusal is a Tcl error naming the option, the
value and the rule, and it leaves no cell or file behind, for example
`bohprim::pair: -l 0.125 um is below Gat_a = 0.13 um`. Rules are read from the PDK's KLayout rule
values (`sg13g2_tech_default.json`, key `drc_rules`) and the device limits of its PCell library
(`sg13g2_tech.json`, key `techParams`), and are held in integer nanometres.

### 3.1 bohprim::pair

    bohprim::pair NAME -type TYPE -w UM -l UM -fingers N -centroid PATTERN [-dummies N] [-dir DIR]

Two matched devices A and B share their source. A pattern of several rows is drawn with every row
centred on the widest one, and the end dummies of all rows stand in one line, so that rows which
break their diffusion a different number of times keep one common centroid and one column of
dummies. The options are listed below.

| option | meaning | default |
|---|---|---|
| `-type`     | `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` or `sg13_hv_pmos` | required |
| `-w`, `-l`  | width and length of one finger, in um (section 4)                | required |
| `-fingers`  | fingers of each device, 1 to the type's finger limit             | required |
| `-centroid` | fingers left to right, `ABBA`, `ABAB`, or rows joined by `/` with the top row first (`ABBA/BAAB`), 2 x fingers letters in all | required |
| `-dummies`  | dummy fingers at each end of every row, tied to the body         | 0 |
| `-dir`      | folder of the three views                                        | `.` |

The ports come in the order below.

| port | net |
|---|---|
| DA, DB | drains of A and B |
| GA, GB | gates of A and B |
| S      | common source |
| B      | body (the n-well tie of a pMOS, the substrate tie of an nMOS) |

### 3.2 bohprim::mirror

    bohprim::mirror NAME -type TYPE -ratio {R0 R1 ...} [-w UM] [-l UM] -dummies N [-dir DIR]

A diode-connected reference and one or more outputs are drawn in one row. A unit is two fingers
that share a drain, and the fingers form a palindrome with the reference in the middle, so each
output's centroid lies on the reference's. The options are listed below.

| option | meaning | default |
|---|---|---|
| `-type`    | as for `pair`                                                      | required |
| `-ratio`   | units of the reference, then of each output, whole decimal numbers | required |
| `-w`, `-l` | width and length of one finger, in um                              | 1, 2 |
| `-dummies` | dummy fingers at each end of the row                               | required |
| `-dir`     | folder of the three views                                          | `.` |

The ports are `D0` (the reference's drain and the common gate), `D1` to `DN` (the outputs'
drains), `S` and `B`, in that order.

A thin-oxide mirror copies its ratio only with its output drain near the reference's. The lv nMOS
of 1/2 um has a low Early voltage at 1 nA and passes more than a 1 nA reference at V_GS = 0 at
ff_85 (`analysis/devices.tcl`). The pixel's sinks are therefore thick oxide (`doc/analysis.md`
sections 1 and 3).

### 3.3 bohprim::guardring

    bohprim::guardring -around CELL -type ptap|ntap [-width UM] [-space UM] [-net NAME] [-dir DIR]

A closed tap ring is drawn in the edit cell around the bounding box of one placed instance. It is
contacted along every side and covered by Metal1 all round, and an ntap ring sits in its own
n-well annulus. The instance's port labels are copied into the edit cell over its wires. The edit
cell is saved and its views are written with the instance's devices. The options are listed
below.

| option | meaning | default |
|---|---|---|
| `-around` | an instance of the edit cell, or a cell placed there exactly once, unturned | required |
| `-type`   | `ptap` (p+ substrate tie) or `ntap` (n+ tie in an n-well ring) | required |
| `-width`  | ring width in um, at least Cnt_a + 2 Cnt_c (0.3 um) | 0.3 |
| `-space`  | from the instance's box to the tap, in um, at least the minimum of the table below | that minimum |
| `-net`    | name of the ring's port | `SUB` (ptap), `GUARD` (ntap) |
| `-dir`    | folder of the views, where the instance's stub is looked for when Magic holds no path for it | `.` |

The minimum space depends on the ring and on what the enclosed cell holds, as the table gives.
An ntap ring's well is a net of its own, so around a cell that holds an n-well (a pMOS cell) the
two wells are different nets and NW_b1 applies.

| ring | enclosed cell | minimum `-space` |
|---|---|---|
| ptap | thin oxide                 | NW_f = 0.24 um |
| ptap | thick oxide                | NW_f1 = 0.62 um |
| ntap | no n-well                  | NW_e + max(NW_d, NW_f, NW_b) = 0.86 um, with NW_d1 and NW_f1 around thick oxide (also 0.86 um) |
| ntap | an n-well                  | NW_e + NW_b1 = 2.04 um |

The ringed cell's ports are the instance's, then the ring's net. A ptap ring is the substrate, so
around a cell whose substrate is already a port (the body `B` of an nMOS cell, the anode `SUB`
of a photodiode) it joins that port
and adds none. There `-net` may be left out or name that port, and any other name is refused. The
ring's Metal1 then carries a second label of the same port.

`rules/guard_ring.py` (KLayout Python, `make guardcheck` on every built GDS that places a cell of
`rules/guard_ring.toml`) finds each instance of a listed cell and requires its box in a hole of
the merged tap of the right type, the ring at least 0.3 um wide all round, a contact along every
side and Metal1 over the ring. It prints one line per instance and per fault, exits 1 on a fault
and 2 when it cannot judge (a missing or garbled file, a listed cell absent, no instance of any).

### 3.4 bohprim::capcc

    bohprim::capcc NAME -unit cap_cmim -ratio {N1 N2 ...} [-size UM] -dummies N [-rows R] [-dir DIR]

Two or three capacitors in integer ratio are drawn as one array of equal MIM units on one shared
Metal5 bottom plate. Each column of units carries one TopMetal1 stripe. A capacitor whose units
do not fill its last column shares that column with dummy units, and the pads are trimmed where
the net changes, so TopMetal1 keeps TM1_b. The columns are laid symmetrically about the middle,
each side taking the capacitors in proportion to their columns. The capacitor with the most
columns is joined on a TopMetal1 bus below the array, the next on one above it, and a third on a
TopMetal2 bus, its units placed in the middle of their column. A dummy column stands at each end,
and every dummy unit's top plate is tied to the bottom plate through TopVia1 outside the MIM. Each
capacitor's centroid lies within one unit pitch of the array's centre, or the call is refused.
The options are listed below.

| option | meaning | default |
|---|---|---|
| `-unit`    | `cap_cmim` (a `cap_rfcmim` is refused) | `cap_cmim` |
| `-ratio`   | units of each capacitor, two or three positive whole numbers | required |
| `-size`    | side of one unit in um, at least TM1_a (1.64 um), and more where a column changes net (below) | 2.2 |
| `-dummies` | dummy columns at each end | required |
| `-rows`    | rows of units | 3 |
| `-dir`     | folder of the three views | `.` |

Where a column changes net, each pad at the change is trimmed by half of TM1_b − Mim_b, rounded
up to the grid (0.52 um). The first two capacitors are trimmed at one end and must keep TM1_a, and
the third, reached through TopVia2 from the middle of its column, is trimmed at both ends and must
keep TV2_a + 2 TV2_c (1.9 um). A one-unit partial column therefore needs a `-size` of 2.16 um for
the first two capacitors and 2.94 um for the third. A size below what the array needs is refused,
naming the pad it would leave.

The ports are `C1` to `CN` (the top plates, in the order of `-ratio`) and `B` (the bottom plate).

### 3.5 bohprim::photodiode

    bohprim::photodiode NAME -w UM -l UM [-dir DIR]

One n+ to p-substrate diode, the PDK's `dantenna`, is drawn in a contacted ptap ring. It is drawn
from Magic's ndiode layer rather than through the PDK's generator, because the generator contacts
the whole diode and covers it with Metal1 and Metal2, which would shade it. The cathode is
contacted by one column of cuts along the diode's left edge, with Metal1 grown M1_c1 (0.05 um) past
the cuts all round. The ring is 0.3 um wide and keeps max(Act_b, pSD_d + pSD_c1) = 0.21 um from the
diode. The options are listed below.

| option | meaning | default |
|---|---|---|
| `-w`   | diode width (x) in um, dantenna_minW (0.48 um) to dantenna_maxW (1000 um), on the 5 nm grid  | required |
| `-l`   | diode length (y) in um, dantenna_minL (0.48 um) to dantenna_maxL (1000 um), on the 5 nm grid | required |
| `-dir` | folder of the three views | `.` |

The ports come in the order below.

| port | net |
|---|---|
| K   | cathode, the n+ diffusion, on the Metal1 column over its contacts |
| SUB | anode, the p-substrate through the ptap ring |

The stub holds `XD SUB K dantenna w=W l=L`, anode first as in the PDK's model. The substrate is a
labelled port, because Magic otherwise extracts the anode onto a node inside the subcircuit,
which leaves the diode floating in simulation. Sign-off LVS compares a dantenna by its area only,
so W and L are held against the extraction by the Tcl tests. The diode's n+ is salicided, because
Magic writes SalBlock only for its resistor types, and this lowers the light it collects. A
SalBlock over the diode is not drawn yet.

### 3.6 bohprim::rhigh

    bohprim::rhigh NAME -segments N -pitch UM|pixel [-w UM] [-l UM] [-dir DIR]

A resistor of straight rhigh segments in series is drawn for a tile of the given pitch, so no
poly is bent. Each segment comes from the PDK's generator with single contact cuts (`bar 0`,
because bar contacts break CntB.h1) and spans the pitch with its two contact heads of 0.43 um.
Its body is therefore the pitch less 0.86 um, rounded down to the 10 nm step. The segments stand
side by side, 0.82 um apart, and Metal1 joins them at alternate ends. `-pitch pixel` takes the
tile pitch of the csdvs pixel from `bohprim/tile_pitch.tcl`, which the pixel's analysis can read
as well (35 um, a body of 34.14 um). The options are listed below.

| option | meaning | default |
|---|---|---|
| `-segments` | segments in series, a whole number from 1 | required |
| `-pitch`    | span of each segment with its heads in um, or `pixel` | required |
| `-w`        | body width in um, Rhi_a (0.5 um) to rhigh_maxW (1000 um), on a 10 nm step | 0.5 |
| `-l`        | body length in um, rhigh_minL (0.96 um) to rhigh_maxL (1000 um), on a 10 nm step, and with its heads no longer than the pitch | the pitch less two heads |
| `-dir`      | folder of the three views | `.` |

The ports come in the order below.

| port | net |
|---|---|
| A | bottom head of the first (left) segment |
| B | free end of the last segment, its top head for an odd count and its bottom head for an even one |

The stub holds one `rhigh` a segment in series from A to B (`XR1 A J1 sub! rhigh w=W l=L`, and so
on). Each bulk is the PDK's global substrate `sub!`, the default of the PCell's `bn`, because the
cell holds no tap. Sign-off LVS does not compare that terminal, and its extraction ties the cell's
substrate to ground, so a schematic that places the symbol must tie `sub!` itself. The space of
0.82 um lets each segment keep its own SalBlock, pSD and nSD (Sal_b, pSD_b) and its EXTBlock
EXTB_b from the next. A segment fills its pitch exactly, so segments of tiles abutted along the
pitch must not share a column, or their heads touch. A shorter `-l` leaves room.

Magic writes an rhigh without EXTBlock (111/0) and nSD (7/0), and sign-off LVS then finds no
device. `gallery/gds_fix.py FILE.gds ...` (KLayout Python, run by `make gallery` on every
`gal_rhigh_*` GDS) adds both layers in place, as the PDK's rhigh PCell draws them. nSD is the
body grown by Rhi_c (0.18 um) across and each head grown by Rhi_c all round, which is the PCell's
pSD. EXTBlock is the body grown by Sal_c (0.2 um) across and each head as for nSD. Magic writes an
rppd in the same layers as an rhigh, so the script takes every resistor body as rhigh and must
not be given a GDS that holds an rppd. A file without a resistor body is left unchanged.

### 3.7 Views

Each proc writes three views of NAME into its folder. They name the same ports in the same order.

| file | view |
|---|---|
| `NAME.mag`   | layout, ports labelled on metal (flat, but for a ringed cell, which holds its instance) |
| `NAME.sym`   | xschem symbol, pins in port order, carrying the stub as its `spice_sym_def`, so a schematic that places it netlists the devices with no `NAME.sch` |
| `NAME.spice` | stub, `.subckt NAME ports` with the PDK devices and their W, L, ng and m |

## 4. Size range

Every W from the type's minimum width to 10 um and every L from the type's minimum length to
10 um is drawn, on a 10 nm step. The minimum of each type is given below.

| type | minimum W (rule) | minimum L (rule) |
|---|---|---|
| sg13_lv_nmos | 0.15 um (Act_a)       | 0.13 um (Gat_a) |
| sg13_lv_pmos | 0.15 um (Act_a)       | 0.13 um (Gat_a) |
| sg13_hv_nmos | 0.30 um (nmosHV_minW) | 0.45 um (Gat_a3) |
| sg13_hv_pmos | 0.30 um (pmosHV_minW) | 0.40 um (Gat_a4) |

A W or L off the 10 nm step is refused naming the grid, because the PDK's generator grows a
finger by half its size each way from a grid point and would draw 5 nm more than asked (0.135 um
came out as 0.14 um). A finger narrower than 0.44 um holds less source/drain Metal1 than M1.d, so
its poly-contact pads are moved out from the gate until a column of M1.d area fits M1.b clear of
both, and such cells are taller (the `size_*_w043` and `size_*_w044` cells). The pads of dummies
with more than one finger are joined by a Metal1 bar, since at short L neighbouring pads come
closer than M1.b.

The size cells of section 1 pass DRC, LVS and extraction in CI. Random draws of sizes, run outside
CI in a scratch project with the cells' own stubs as LVS references, found the faults that
`doc/design_review.rst` lists as D1, D3, D4 and D5. Each was fixed in the layout code, and its
cells are among the size cells.

## 5. Hand analysis

`analysis/` computes, in Tcl, the operating point of the pixel and the expected value of every
row of the specification at the five corners, from the sizes in `analysis/sizes.tcl`, the bias
set `bias/typ.tcl` and the measured table `analysis/devices.tcl`. One file holds each stage
(photoreceptor, follower, surround, differencing, comparator, leak, budget and mismatch).
`doc/analysis.md` gives the bias set (section 2), the decisions, the headroom and static-current
tables, the expected figures with their margins (section 8) and the rows at risk (section 12).
The leak rate rests on an estimate of the charge a reset leaves on the floating node.

## 6. Pixel schematic and testbenches

`xschem/draw_schematics.tcl` writes the schematics and symbols of the pixel,
`xschem/csdvs_pixel.sch`, and of its bias cell, `xschem/csdvs_bias.sch` (one diode-connected
master per reference of `bias/typ.tcl`), from the sizes of `analysis/sizes.tcl`. Every element is
a PDK device, and the photodiode is the PDK's `dantenna`. The pixel's ports are the following, in
order.

| ports | role |
|---|---|
| `vdd vss`   | supply |
| `pd`        | photodiode node, where a testbench injects the photocurrent |
| `on off`    | event outputs, high from an event until the self-timed reset clears it |
| `rst`       | forced reset, high resets |
| `vb_pr vb_sf1 vb_sf2 vb_dn vb_on vb_off vb_refr` | bias lines from the bias cell |
| `vs r_e r_n` | surround node and the ends of the east and north rhigh links |

The event stage has no series transistor stack. Each event latch is two weak cross-coupled
inverters set and cleared by nMOS and buffered by two inverters, and the clear is a bias-current
pull-up against three nMOS, squared by two inverters. A NOR latch gave a NaN from the PDK's
transistor models in 5 to 11 of 24 runs (`doc/design_review.rst`, P5).

Each testbench in `benches/` is an xschem schematic of the pixel on its own supply, with the bias
cell fed with the currents of `build/bias/typ.spice`, and `r_e`, `r_n` held at the pixel's own
quiescent Vs from a first operating point. Its measurement is `benches/NAME.ctl`, and the
simulator options shared by all are in `benches/options.inc`. A testbench that sees no event
prints no figure, so the row fails. The table gives each testbench's conditions and figures.

| testbench | conditions | figures |
|---|---|---|
| threshold | reset, exponential ramp up (tau 10 ms) to the first ON event or 7 ms; a second transient from reset, ramp down to the first OFF event or 9 ms | on_pct, off_pct (%) |
| threshold_slow | as threshold with tau 100 ms, to 70 ms and 90 ms | on_pct, off_pct (%) |
| latency   | reset, 2x step up (1 us edge), reset, step to iph/2, 1 ms an edge | on_us, off_us, from the middle of the edge to vdd/2 |
| leak      | reset, 20 ms hold at iph, then ramps to both trips | rate_hz, the drift over the hold over the distance to the trip it drifts towards |
| static    | reset, mean supply current from 0.5 to 1.5 ms, no event | idd_na |
| rearm     | rst only at the start, 4x exponential ramp up and back, 20 ms each way, 100 us at iph | on_pct, off_pct of each event, on_events, off_events |

Every row of the specification is mapped to its testbench below, with the schematic's figures over
the five corners from `signoff run signoff/csdvs.toml` of 2026-12-21. The limits are those of
`signoff/csdvs.limits.toml`, and the hand values are in `doc/analysis.md` section 8. A row without
a figure is open in `signoff/pending`.

| row | testbench | schematic over the corners |
|---|---|---|
| threshold_on          | threshold, 1 nA and 25 nA | 27.7 to 34.8 %, 25.4 to 26.7 % |
| threshold_off         | threshold, 1 nA and 25 nA | 23.1 to 29.9 %, 21.7 to 23.8 % |
| threshold_on_sigma    | threshold, 1 nA, mismatch | 1.83 to 2.10 % in 199 of 200 runs |
| threshold_off_sigma   | threshold, 1 nA, mismatch | 1.35 to 1.44 % in 199 of 200 runs |
| latency_on            | latency, 1 nA             | 6.3 to 10.9 us |
| latency_off           | latency, 1 nA             | 10.3 to 19.0 us |
| latency_on_100p       | latency, 100 pA (stretch) | 9.3 to 39.5 us |
| latency_off_100p      | latency, 100 pA (stretch) | no OFF event at ff_85 and ss_85 |
| leak_rate             | leak, 1 nA                | 0.0006 to 0.26 Hz |
| static_current        | static, 1 nA              | 28.9 to 29.7 nA |
| rearm_on, rearm_off   | rearm, 1 nA               | 27.3 to 35.2 %, 22.2 to 28.1 % |
| rearm_on_events, rearm_off_events | rearm, 1 nA   | 4 to 5, 3 to 4 |
| threshold_on_slow     | threshold_slow, 1 nA, tt_27, ff_85, ss_85 | 28.4 % at tt_27, no event at ff_85, 62.9 % at ss_85 |
| threshold_off_slow    | threshold_slow, 1 nA, tt_27, ff_85, ss_85 | 24.0 to 37.5 % |
| array_uniform, array_centre | array testbenches on the 5x5 array (not built) | none |
| pixel_width, pixel_height   | the tile layout (not built, stretch) | none |

One of the 200 mismatch runs stops in ngspice 8 us after `rst` falls, where the trip of the
refractory inverter falls inside one 5 us step (the message names the photodiode's PDK diode,
which only flags last), so the two spread rows stay open in `signoff/pending`
(`doc/design_review.rst`, P5). The slow ON row misses at ff_85 and ss_85, where the reset
switch's well junction on the floating node pulls it back (`doc/design_review.rst`, A1). The
layout rows wait for the pixel layout.

The sign-off plants three faults in a copy of the project, each caught by the row named below
in the same run (`signoff run signoff/csdvs.toml --only faults`, 2026-12-21).

| fault | planted in `analysis/sizes.tcl` | caught by | faulted figure over the corners |
|---|---|---|---|
| cdiff_10to1    | C1 of 30 units instead of 60       | threshold_on   | 55.3 to 80.4 % |
| cmp_mirror_on  | the ON sink 10 um wide instead of 1 | latency_on     | no ON event at any corner |
| cmp_mirror_off | the OFF sink 40 um long instead of 4 | latency_off   | 30.2 to 67.6 us |

The static, threshold and latency testbenches were also run once outside CI at the crossings of
process against passives (ss with bcs and ff with wcs resistors and capacitors, at 0 and 85 C),
2026-12-21. Every row was met: 28.8 to 29.8 nA, ON 25.2 to 35.2 %, OFF 21.8 to 30.0 %, latency
7.1 to 10.3 us ON and 11.3 to 18.2 us OFF.

## 7. Repository layout

The folders hold the parts below.

| folder | contents |
|---|---|
| `bohprim/` | the Tcl package: rules, options, unit (one generator device), route, views, cell, mosrow (rows of fingers), pair, mirror, guardring, capcc, photodiode, rhigh (series rhigh segments), tile_pitch.tcl (the pixel's tile pitch) |
| `rules/`   | `guard_ring.py`, the project's guard-ring rule check, and `guard_ring.toml`, the cells it guards |
| `gallery/` | `gallery.tcl`, the LVS reference of each gallery cell, `sizes.spice` for the size cells, `gallery_png.py`, `gds_fix.py` (EXTBlock and nSD over rhigh bodies), and in `benches/` the gallery's characterisation testbenches |
| `analysis/` | the hand analysis: one Tcl file per stage, `sizes.tcl`, the generated device table `devices.tcl` with its generator `measure.tcl`, `document.tcl` (writes `doc/analysis.md`), the ngspice decks in `decks/` |
| `bias/`    | `typ.tcl`, the bias set, and `render.tcl`, its writer to SPICE and JSON |
| `xschem/`  | `draw_schematics.tcl` and the schematics and symbols it writes, `csdvs_pixel` and `csdvs_bias` |
| `benches/` | the pixel's single-pixel testbenches (`NAME.sch`), their measurements (`NAME.ctl`) and `options.inc` |
| `signoff/` | `bohprim.toml`, `csdvs.toml`, the locked `*.limits.toml` copies, `pending` |
| `tests/`   | `tcl/` (tcltest inside Magic), `analysis/` (tcltest in tclsh), `py/` (pytest), `faults/` (deliberate test bugs), `cases/` (our own inputs, among them an xschem schematic of every gallery symbol, the analysis fixtures, the reference netlist of the pixel and the stand-in pixel of the testbench tests) |
| `doc/`     | `analysis.md`, the hand analysis (generated), and `design_review.rst`, the review table |
| `.ci/`     | `run` (CI), `install` (set-up) |
