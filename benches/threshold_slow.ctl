*------------------------------------------------------------------------------
* threshold_slow.ctl  Contrast thresholds from ramps of 100 ms per e-fold
*------------------------------------------------------------------------------

* reset and ramp times
.param t_release = 50u
.param t_up      = 100u
.param tau       = 100m
.param direction = 1
.param t_on_end  = {t_up + 70m}
.param t_off_end = {t_up + 90m}
* 2000 steps per e-fold
.param t_step    = {tau / 2000}
* values for the control block
.csparam t_up      = {t_up}
.csparam t_on_end  = {t_on_end}
.csparam t_off_end = {t_off_end}
.csparam t_step    = {t_step}
.csparam half      = {vdd / 2}

.include threshold_ramps.inc
