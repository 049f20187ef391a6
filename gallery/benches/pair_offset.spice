Input offset of the example pair
*------------------------------------------------------------------------------
* pair_offset.spice  Input offset of the example pair
*------------------------------------------------------------------------------

* Pelgrom estimate from the PDK's mismatch library, with W L m = 9.6 um^2 a side:
*   sigma = sqrt(2 (delvto_mm^2 + (n U_T factuo_mm)^2) / (W L m))
*         = sqrt(2 (2.2^2 + 0.10^2) / 9.6) mV = 1.005 mV
* in which n U_T = 31 mV stands for I / gm at 50 nA a side. dw_mm and dl_mm add under 1 %.
* The limit of 1.5 mV is 1.5 times the estimate, which also covers the 11 % spread of a
* sigma taken from 40 samples.

.param itail  = 100n
.param vcm    = 0.5
.param vdrain = 0.2

* bias sources
vsupply  vdd  0    {vdd}
itail    vdd  s    {itail}
vda      da   0    {vdrain}
vdb      db   0    {vdrain}
vgb      gb   0    {vcm}
vdiff    ga   gb   0

* example pair
xdut     da   db   ga  gb  s  vdd  0  gal_cmp_ring

.control

* drain current balance
dc vdiff -20m 20m 2m
let idiff = i(vda) - i(vdb)
meas dc offset_volts when idiff=0
let offset = offset_volts * 1000
echo "offset = $&offset"
.endc

.end
