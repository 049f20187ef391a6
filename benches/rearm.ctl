*------------------------------------------------------------------------------
* rearm.ctl  Events of a 4x ramp with the self-timed reset alone
*------------------------------------------------------------------------------

* release and ramp times
.param t_release = 50u
.param t_up      = 1m
.param t_ramp    = 20m
.param t_top     = {t_up + t_ramp}
.param t_bottom  = {t_top + t_ramp}
.param t_end     = {t_bottom + 100u}
* The run ends 100 us after the ramp, twice the latency limit, because at
* constant light no event is due before a leak event.
* time step of 5 us
.param steps     = 8220
* values for the control block
.csparam t_release = {t_release}
.csparam t_end     = {t_end}
.csparam t_step    = {t_end / steps}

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

* Each event is measured against the photocurrent at the previous event, where
* the pixel resets itself, and the first against that at the release of rst.
let past       = vecmax(index * (later lt t_release))
let i_reset    = i(vph)[past]
let on_events  = 0
let off_events = 0
let passes     = 0
while passes lt 200
  let next_on  = vecmin(index + never * (1 - on_rise * (index gt past)))
  let next_off = vecmin(index + never * (1 - off_rise * (index gt past)))
  if next_on ge never
    if next_off ge never
      break
    end
  end
  if next_on lt next_off
    let before  = next_on - 1
    let share   = (half - v(on_out)[before]) / (v(on_out)[next_on] - v(on_out)[before])
    let i_event = i(vph)[before] + share * (i(vph)[next_on] - i(vph)[before])
    let on_pct  = (i_event / i_reset - 1) * 100
    echo "on_pct = $&on_pct"
    let on_events = on_events + 1
    let past = next_on
  else
    let before  = next_off - 1
    let share   = (half - v(off_out)[before]) / (v(off_out)[next_off] - v(off_out)[before])
    let i_event = i(vph)[before] + share * (i(vph)[next_off] - i(vph)[before])
    let off_pct = (1 - i_event / i_reset) * 100
    echo "off_pct = $&off_pct"
    let off_events = off_events + 1
    let past = next_off
  end
  let i_reset = i_event
  let passes = passes + 1
end
echo "on_events = $&on_events"
echo "off_events = $&off_events"
.endc
