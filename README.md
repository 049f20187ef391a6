# bohprimitives

**bohprim** is a Tcl library of Magic layout primitives for the IHP SG13G2 1.2 V CMOS kit: one
proc per primitive, each drawing its cell through the kit's own device generators, writing an
xschem symbol and a SPICE stub beside it, and refusing a parameter outside the kit's rules with an
error that names the rule. It is proved on a real block, the pixel of a center-surround dynamic
vision sensor (csdvs) with fast ON/OFF comparators (the plan: `docs/` and the specification
`signoff/csdvs.limits.toml`).

Built so far: `bohprim::pair` and `bohprim::mirror`, the cells of the pixel's ON/OFF comparators,
with a gallery of seven cells signed off for DRC, LVS and extraction. The pixel itself, the
hand analysis, the guard ring, capacitor array, resistor and photodiode primitives are not built
yet; `signoff/pending` lists every such item.

## Gallery

Sizes are the bounding boxes of the GDS that `make gallery` built on 2026-12-20, read with KLayout;
their products are the `CELL.area_um2` figures of the `signoff run signoff/bohprim.toml` of the
same day, which passed DRC, LVS and extraction for every cell.

| cell | what it is | size (um) |
|---|---|---|
| gal_pair_cmp | comparator input pair: sg13_lv_pmos 1.5/3.2 um, 2 fingers each, ABBA, 1 dummy each end | 25.735 x 5.350 |
| gal_pair_abab | sg13_lv_nmos 1/1 um, 2 fingers each, ABAB (not common-centroid) | 10.625 x 4.290 |
| gal_pair_2d | sg13_lv_nmos 1/1 um, 4 fingers each, ABBA over BAAB | 12.165 x 8.220 |
| gal_pair_hv | sg13_hv_pmos 0.5/0.5 um, 2 fingers each, ABBA | 12.015 x 5.155 |
| gal_mirror_n11 | comparator bias mirror: sg13_lv_nmos 1/2 um units, ratio 1:1 | 16.525 x 4.295 |
| gal_mirror_n14 | sg13_lv_nmos 1/2 um units, ratio 1:4 | 30.805 x 4.295 |
| gal_mirror_p21 | sg13_lv_pmos 1/2 um units, ratio 2:1 | 23.705 x 4.850 |

## Set-up and the two commands

Needed on the machine: the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Netgen, KLayout (and
`$PYTHON_EXE`, a Python with the klayout module), ngspice, xschem, tcllib, and **`signoff`**, the
sign-off command of this machine. Both commands below first run `.ci/install`, which installs
what comes from Debian's packages and PyPI (make, rsync, tcl, tcllib, pytest) and checks that the
rest is on PATH, so on a fresh machine of this kind these two commands do all the set-up. CI runs
`bash .ci/run`, which is `make test` with an empty HOME.

    make gallery    # every gallery cell: build/gallery/<cell>.mag .sym .spice, build/gds/<cell>.gds,
                    # and a picture of each in build/png/<cell>.png
    make test       # everything CI runs: Tcl and Python unit tests, the gallery built from source,
                    # signoff run signoff/bohprim.toml (whole), the open rows of signoff/pending,
                    # and a closing line "N passed, N failed" over the project's own tests

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason; it is not a sign-off.

`make lock` copies the locked specification from `../shared/lock` (a developer's step; CI never
runs it). `make clean` removes `build/`.

## Using the primitives

Inside `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`:

    lappend auto_path /path/to/bohprimitives/bohprim
    package require bohprim
    bohprim::pair Mcmp -type sg13_lv_pmos -w 1.5 -l 3.2 -fingers 2 -centroid ABBA -dummies 1 -dir build
    bohprim::mirror Mb -type sg13_lv_nmos -ratio {1 1} -dummies 1 -dir build

Every option is judged before anything is drawn; a refusal is a Tcl error naming the option, the
value and the rule, and leaves no cell or file behind:

    bohprim::pair: -l 0.125 um is below Gat_a = 0.13 um

Rules are read from the kit's KLayout rule values (`sg13g2_tech_default.json`, key `drc_rules`)
and the device limits of its PCell library (`sg13g2_tech.json`, key `techParams`), and are held
in integer nanometres.

### bohprim::pair

    bohprim::pair NAME -type TYPE -w UM -l UM -fingers N -centroid PATTERN [-dummies N] [-dir DIR]

Two matched devices A and B. TYPE is any MOS of the kit: `sg13_lv_nmos`, `sg13_lv_pmos`,
`sg13_hv_nmos`, `sg13_hv_pmos`, each with its own limits (minimum L: Gat.a for thin oxide,
Gat.a3 and Gat.a4 for thick oxide). `-w` is the width of one finger, `-l` its length; A and B
have `-fingers` fingers each. PATTERN gives the fingers left to right: `ABBA`, `ABAB`, or rows
joined by `/`, top row first (`ABBA/BAAB`); its length is 2 x fingers. Sources are shared;
drains and gates are routed to ports. `-dummies N` adds N dummy fingers at each end of every
row, each in its own diffusion, tied to the body. Ports in order: `DA DB GA GB S B` (B: the n-well
tie of a pMOS, the substrate tie of an nMOS).

### bohprim::mirror

    bohprim::mirror NAME -type TYPE -ratio {R0 R1 ...} [-w UM] [-l UM] -dummies N [-dir DIR]

R0 is the diode-connected reference, R1... the outputs, in whole units; a unit is two fingers of
`-w` x `-l` (default 1 um x 2 um) sharing a drain. The fingers form a palindrome with the
reference in the middle, so each output's units lie symmetrically about the reference's centre.
Ports in order: `D0` (the reference's drain and the common gate), `D1` ... `DN`, `S`, `B`.

Each proc writes `NAME.mag` (flat layout, ports labelled on metal), `NAME.sym` (xschem symbol, pins
in port order) and `NAME.spice` (the stub: `.subckt NAME ports` with the kit devices) into DIR.

## Known limits

The procs accept every value inside the kit's limits, but the layout of a row is not DRC-clean at
every size. A study on 2026-12-20 drew cells at other sizes and ran `signoff run --only drc,lvs`
on them in a scratch project (not part of CI, not a sign-off). LVS passed for all 19 cells; DRC:

- clean: sg13_lv_nmos W 0.5 um with L 0.13, 0.18, 0.22, 0.26, 0.30, 0.34 um (ABBA, 1 dummy);
  sg13_lv_pmos L 0.5 um with W 0.45 and 0.5 um; sg13_lv_pmos 0.5/0.13 um in ABBA/BAAB;
  sg13_hv_nmos 0.5/0.45 um; an sg13_lv_nmos mirror {1 1 2} of 0.5/0.5 um with 2 dummies; a
  10/10 um sg13_lv_pmos pair with dummies;
- not clean: fingers of W 0.43 um and narrower, on every type tried (M1.d: a source/drain
  column of one or two contacts holds less Metal1 than the minimum area, and the row cannot
  lengthen it without coming nearer than M1.b to the gate pads), and with them M1.b at the
  thick-oxide dogbone of W 0.3 um and V1.b on the dummies of 0.15/0.13 um fingers.

So for now: fingers of at least 0.45 um wide, and the gallery's sizes, which CI signs off.
`signoff`'s DRC of the cell is the judge; refusing the widths the row cannot draw, with a limit
derived from M1.d and M1.b, is open work.

## Layout of the repository

    bohprim/     the Tcl package: rules, options, unit (one generator device), route (wires, vias,
                 labels), views (symbol and stub), cell, mosrow (rows of fingers), pair, mirror
    gallery/     gallery.tcl, the reference netlist of each gallery cell, gallery_png.py
    signoff/     bohprim.toml, the locked *.limits.toml copies, pending
    tests/       tcl/ (tcltest inside Magic), py/ (pytest), faults/ (deliberate test bugs), cases/
    docs/        review.md (the review table)
    .ci/run      installs what it uses, then make test
