*------------------------------------------------------------------------------
* standin.spice  Stand-in pixel with events at chosen times
*------------------------------------------------------------------------------

* Events are pulses of height high and length width starting at on1..on6 and
* off1..off6, in seconds; unused slots lie beyond every bench. The amplifier
* output vout holds v_reset, drifts by drift in V/s from t_release to t_hold_end,
* and stands at trip_on from t_trip_on and at trip_off from t_trip_off for 100 ns.
* The supply draws idd besides the photocurrent.
.subckt csdvs_pixel vdd vss pd on off rst vb_pr vb_sf1 vb_sf2 vb_dn vb_on vb_off vb_refr vs r_e r_n
+ on1=11 on2=12 on3=13 on4=14 on5=15 on6=16
+ off1=21 off2=22 off3=23 off4=24 off5=25 off6=26
+ high=1.2 width=15u idd=28n
+ v_reset=0.64 drift=0 t_release=50u t_hold_end=20.05m
+ t_trip_on=30 trip_on=0.52 t_trip_off=31 trip_off=0.8

* event outputs
von  on  vss pwl(0 0 {on1} 0 {on1 + 10n} {high} {on1 + width} {high} {on1 + width + 10n} 0 {on2} 0 {on2 + 10n} {high} {on2 + width} {high} {on2 + width + 10n} 0 {on3} 0 {on3 + 10n} {high} {on3 + width} {high} {on3 + width + 10n} 0 {on4} 0 {on4 + 10n} {high} {on4 + width} {high} {on4 + width + 10n} 0 {on5} 0 {on5 + 10n} {high} {on5 + width} {high} {on5 + width + 10n} 0 {on6} 0 {on6 + 10n} {high} {on6 + width} {high} {on6 + width + 10n} 0)
voff off vss pwl(0 0 {off1} 0 {off1 + 10n} {high} {off1 + width} {high} {off1 + width + 10n} 0 {off2} 0 {off2 + 10n} {high} {off2 + width} {high} {off2 + width + 10n} 0 {off3} 0 {off3 + 10n} {high} {off3 + width} {high} {off3 + width + 10n} 0 {off4} 0 {off4 + 10n} {high} {off4 + width} {high} {off4 + width + 10n} 0 {off5} 0 {off5 + 10n} {high} {off5 + width} {high} {off5 + width + 10n} 0 {off6} 0 {off6 + 10n} {high} {off6 + width} {high} {off6 + width + 10n} 0)

* amplifier output
vout vout vss pwl(0 {v_reset} {t_release} {v_reset} {t_hold_end} {v_reset + drift * (t_hold_end - t_release)}
+ {t_trip_on} {trip_on} {t_trip_on + 100n} {trip_on} {t_trip_on + 1u} {v_reset}
+ {t_trip_off} {trip_off} {t_trip_off + 100n} {trip_off} {t_trip_off + 1u} {v_reset})

* loads
vpd   vdd pd 0
ridd  vdd vss {1.2 / idd}
vvs   rest vss 0.6
rvs   rest vs  1meg
re    vs  r_e 221k
rn    vs  r_n 221k
rrst  rst vss 1g
rpr   vdd vb_pr 1g
rsf1  vb_sf1 vss 1g
rsf2  vb_sf2 vss 1g
rdn   vb_dn vss 1g
ron   vb_on vss 1g
roff  vb_off vss 1g
rrefr vdd vb_refr 1g
.ends
