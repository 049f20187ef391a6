Capacitance ratio of the 20:1 MIM array
*------------------------------------------------------------------------------
* cap_ratio.spice  C1 over C2 of the 20:1 MIM array
*------------------------------------------------------------------------------

* The shared bottom plate is driven and each top plate held at ground, so each current reads
* the whole capacitance between that top-plate net and the bottom plate, MIM and wiring
* together, and nothing to the substrate. The unit counts alone give 20. Each column's stripe
* and bus add wiring of their own, and C2 has one column for one unit where C1 has seven for
* twenty, so the extracted ratio is lower. The ratio is held to 20 +- 10 %, because the pixel's
* thresholds move by the same share of their value and keep more than 25 % of it to their
* limits.

* plate sources
vbottom  b   0  dc 0 ac 1
vone     c1  0  0
vtwo     c2  0  0

* capacitor array
xdut     c1  c2  b  gal_capcc_2

.control
let frequency = 1e6
ac lin 1 1e6 1e6
let c_one = abs(imag(i(vone))) / (2 * pi * frequency)
let c_two = abs(imag(i(vtwo))) / (2 * pi * frequency)
let ratio = c_one / c_two
let c1_ff = c_one * 1e15
let c2_ff = c_two * 1e15
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "ratio = $&ratio"
.endc

.end
