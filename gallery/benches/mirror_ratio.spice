Current ratio of the nMOS mirror
*------------------------------------------------------------------------------
* mirror_ratio.spice  Current ratio of the 1:4 nMOS mirror
*------------------------------------------------------------------------------

* The output drain follows the diode's drain, so reference and output units share V_GS and
* V_DS, and the ratio is the layout's own. It is 4 from the unit counts at any current and
* corner, less only what extraction adds, and is held to 4 +- 5 %. At another output voltage
* the Early voltage of the lv nMOS (about 1.2 V at L 2 um) moves the ratio by several percent
* per 0.1 V, which is the circuit's affair, not the cell's.

.param iref = 1n

* reference and held output
vsupply  vdd    0      {vdd}
iref     vdd    sense  {iref}
vsense   sense  d0     0
eout     d1     0      d0  0  1

* mirror, source and bulk grounded
xdut     d0     d1     0  0  gal_mirror_n14

.control
op
let ratio = -i(eout) / i(vsense)
echo "ratio = $&ratio"
.endc

.end
