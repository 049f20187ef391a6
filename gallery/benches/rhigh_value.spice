Resistance of the rhigh gallery cells
*------------------------------------------------------------------------------
* rhigh_value.spice  Resistance of the rhigh gallery cells
*------------------------------------------------------------------------------

* Each cell takes 0.1 V from A to B, with B and the substrate at ground, the bias at which the
* device table measured the PDK's rhigh (analysis/decks/kit.cir.in). The hand value is
*   R = segments x (rhigh_sheet x l / w + rhigh_end),   l / w = 34.14 um / 0.5 um = 68.28 squares
* at each corner, 110.9 kohm a segment at tt_27. The table's two entries are the PDK model's own
* straight line in l at this w and bias, and the Metal1 joins add no resistance at DC, so only
* the table's rounding separates the hand value from the extracted cell. A limit of +-5 %
* refuses a body 1.7 um off its drawn length and any segment lost or added.

.param vab = 0.1

* one segment
va1   a1  0  {vab}
xone  a1  0  gal_rhigh_1

* two segments in series
va2   a2  0  {vab}
xtwo  a2  0  gal_rhigh_2

.control
op
let r_1 = v(a1) / abs(i(va1)) / 1000
let r_2 = v(a2) / abs(i(va2)) / 1000
echo "r_1 = $&r_1"
echo "r_2 = $&r_2"
.endc

.end
