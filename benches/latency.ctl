*------------------------------------------------------------------------------
* latency.ctl  Event latency of 2x photocurrent steps
*------------------------------------------------------------------------------

* reset and step times
.param t_release = 50u
.param t_on      = 200u
.param t_window  = 1m
.param t_rise    = 1u
.param t_clear   = {t_on + t_window}
.param t_back    = {t_clear + 5u}
.param t_off     = {t_clear + 200u}
.param t_end     = {t_off + t_window}
* time step of 1 us
.param steps     = 2400
* values for the control block
.csparam t_on    = {t_on}
.csparam t_clear = {t_clear}
.csparam t_off   = {t_off}
.csparam t_rise  = {t_rise}
.csparam t_end   = {t_end}
.csparam t_step  = {t_end / steps}

.control

* surround held at quiescent level
op
let vs_rest = v(vs)
alter vhold dc = vs_rest
alter rhold_e = 1
alter rhold_n = 1

tran $&t_step $&t_end 0 $&t_step

* event output edges
let count    = length(time)
let half     = v(vdd)[0] / 2
let index    = vector(count - 1) + 1
let later    = time[1, count - 1]
let on_high  = v(on_out) gt half
let off_high = v(off_out) gt half
let on_rise  = on_high[1, count - 1] * (1 - on_high[0, count - 2])
let off_rise = off_high[1, count - 1] * (1 - off_high[0, count - 2])
let never    = 1e12

* ON latency from mid-step
let found = vecmin(index + never * (1 - on_rise * (later ge t_on) * (later lt t_clear)))
if found lt never
  let before = found - 1
  let share  = (half - v(on_out)[before]) / (v(on_out)[found] - v(on_out)[before])
  let edge   = time[before] + share * (time[found] - time[before])
  let on_us  = (edge - t_on - t_rise / 2) * 1e6
  echo "on_us = $&on_us"
end

* OFF latency from mid-step
let found = vecmin(index + never * (1 - off_rise * (later ge t_off)))
if found lt never
  let before = found - 1
  let share  = (half - v(off_out)[before]) / (v(off_out)[found] - v(off_out)[before])
  let edge   = time[before] + share * (time[found] - time[before])
  let off_us = (edge - t_off - t_rise / 2) * 1e6
  echo "off_us = $&off_us"
end
.endc
