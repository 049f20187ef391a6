*------------------------------------------------------------------------------
* options.inc  Simulator options shared by the pixel testbenches
*------------------------------------------------------------------------------

* gmin is lowered to 1e-15 S to add no more than attoamperes to the floating
* amplifier node, whose leakage the leak testbench measures. The charge and
* truncation tolerances are tightened because a logic node holds about 1 fC, and
* with the defaults an event can pass every gate in one long step and leave the
* latches in the wrong state.
.option method=gear reltol=1e-4 gmin=1e-15 chgtol=1e-16 trtol=1

* reset path at rest
.nodeset v(xdut.rn)=0 v(xdut.rnb)=1.2 v(xdut.rstb)=0 v(xdut.rstd)=1.2
.nodeset v(xdut.clr_slow)=1.2 v(xdut.clrb)=0 v(xdut.clr)=1.2
.nodeset v(xdut.onq)=0 v(xdut.onl)=1.2 v(xdut.onqb)=1.2 v(xdut.onr)=0
.nodeset v(xdut.offq)=0 v(xdut.offl)=1.2 v(xdut.offqb)=1.2 v(xdut.offr)=0
.nodeset v(xdut.con)=0 v(xdut.coff)=1.2

.control
set num_threads=1
.endc
