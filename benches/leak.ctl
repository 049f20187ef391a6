*------------------------------------------------------------------------------
* leak.ctl  Leak-event rate from the drift of the amplifier output
*------------------------------------------------------------------------------

* hold and ramp times
.param t_release  = 50u
.param t_hold     = 20m
.param t_settle   = 0.5m
.param t_average  = 2m
.param t_trip     = 2m
.param tau        = 3m
.param t_hold_end = {t_release + t_hold}
.param t_clear    = {t_hold_end + t_trip}
.param t_down     = {t_clear + 100u}
.param t_end      = {t_down + t_trip}
* time step of 5 us
.param steps      = 4830
* values for the control block
.csparam t_release  = {t_release}
.csparam t_first    = {t_release + t_settle}
.csparam t_first_to = {t_release + t_settle + t_average}
.csparam t_last     = {t_hold_end - t_average}
.csparam t_hold_end = {t_hold_end}
.csparam t_clear    = {t_clear}
.csparam t_down     = {t_down}
.csparam t_end      = {t_end}
.csparam t_step     = {t_end / steps}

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
let either   = on_rise + off_rise
let never    = 1e12

* trip levels of both ramps
let found_on  = vecmin(index + never * (1 - on_rise * (later ge t_hold_end) * (later lt t_clear)))
let found_off = vecmin(index + never * (1 - off_rise * (later ge t_down)))
let trip_on   = 0
let trip_off  = 0
if found_on lt never
  let trip_on = v(xdut.vout)[found_on - 1]
end
if found_off lt never
  let trip_off = v(xdut.vout)[found_off - 1]
end

* leak event within the hold
let leaked = vecmin(index + never * (1 - either * (later gt t_first) * (later lt t_hold_end)))
if leaked lt never
  let rate_hz = 1 / (time[leaked] - t_release)
  echo "rate_hz = $&rate_hz"
else

* rate from hold drift
  meas tran v_first avg v(xdut.vout) from=$&t_first to=$&t_first_to
  meas tran v_last avg v(xdut.vout) from=$&t_last to=$&t_hold_end
  let slope = (v_last - v_first) / ((t_last + t_hold_end - t_first - t_first_to) / 2)
  let distance = 0
  if slope lt 0
    if found_on lt never
      let distance = v_first - trip_on
    end
  else
    if found_off lt never
      let distance = trip_off - v_first
    end
  end
  if distance gt 0
    let rate_hz = abs(slope) / distance
    echo "rate_hz = $&rate_hz"
  end
end
.endc
