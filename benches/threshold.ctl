*------------------------------------------------------------------------------
* threshold.ctl  Contrast thresholds from slow exponential ramps
*------------------------------------------------------------------------------

* reset and ramp times
.param t_release = 50u
.param t_up      = 100u
.param t_rise    = 7m
.param t_fall    = 9m
.param tau       = 10m
.param t_middle  = {t_up + t_rise}
.param t_down    = {t_middle + 100u}
.param t_end     = {t_down + t_fall}
* time step of 5 us
.param steps     = 3240
* values for the control block
.csparam t_up     = {t_up}
.csparam t_middle = {t_middle}
.csparam t_down   = {t_down}
.csparam t_end    = {t_end}
.csparam t_step   = {t_end / steps}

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

* first ON event
let found = vecmin(index + never * (1 - on_rise * (later ge t_up) * (later lt t_middle)))
if found lt never
  let start   = vecmax(index * (later lt t_up))
  let before  = found - 1
  let share   = (half - v(on_out)[before]) / (v(on_out)[found] - v(on_out)[before])
  let i_event = i(vph)[before] + share * (i(vph)[found] - i(vph)[before])
  let on_pct  = (i_event / i(vph)[start] - 1) * 100
  echo "on_pct = $&on_pct"
end

* first OFF event
let found = vecmin(index + never * (1 - off_rise * (later ge t_down)))
if found lt never
  let start   = vecmax(index * (later lt t_down))
  let before  = found - 1
  let share   = (half - v(off_out)[before]) / (v(off_out)[found] - v(off_out)[before])
  let i_event = i(vph)[before] + share * (i(vph)[found] - i(vph)[before])
  let off_pct = (1 - i_event / i(vph)[start]) * 100
  echo "off_pct = $&off_pct"
end
.endc
