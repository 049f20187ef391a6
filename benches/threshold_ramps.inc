*------------------------------------------------------------------------------
* threshold_ramps.inc  ON and OFF ramps, each ending at its event
*------------------------------------------------------------------------------

* Each ramp is its own transient that the first event of its direction stops.
* ngspice reports the stop with the last message of its operating point, such
* as "Too many iterations without convergence" after gmin stepping, and then
* "tran simulation interrupted". Neither is a failure of the run.

.control

* ON ramp
op
let vs_rest = v(vs)
alter vhold dc = vs_rest
alter rhold_e = 1
alter rhold_n = 1
stop when time > $&t_up when v(on_out) > $&half
tran $&t_step $&t_on_end 0 $&t_step

* first ON event
let count   = length(time)
let index   = vector(count - 1) + 1
let later   = time[1, count - 1]
let high    = v(on_out) gt half
let rise    = high[1, count - 1] * (1 - high[0, count - 2])
let never   = 1e12
let found   = vecmin(index + never * (1 - rise * (later ge t_up)))
if found lt never
  let start   = vecmax(index * (later lt t_up))
  let before  = found - 1
  let share   = (half - v(on_out)[before]) / (v(on_out)[found] - v(on_out)[before])
  let i_event = i(vph)[before] + share * (i(vph)[found] - i(vph)[before])
  let on_pct  = (i_event / i(vph)[start] - 1) * 100
  echo "on_pct = $&on_pct"
end

* OFF ramp from a fresh start
delete all
alterparam direction = -1
reset
op
let vs_rest = v(vs)
alter vhold dc = vs_rest
alter rhold_e = 1
alter rhold_n = 1
stop when time > $&t_up when v(off_out) > $&half
tran $&t_step $&t_off_end 0 $&t_step

* first OFF event
let count   = length(time)
let index   = vector(count - 1) + 1
let later   = time[1, count - 1]
let high    = v(off_out) gt half
let rise    = high[1, count - 1] * (1 - high[0, count - 2])
let never   = 1e12
let found   = vecmin(index + never * (1 - rise * (later ge t_up)))
if found lt never
  let start   = vecmax(index * (later lt t_up))
  let before  = found - 1
  let share   = (half - v(off_out)[before]) / (v(off_out)[found] - v(off_out)[before])
  let i_event = i(vph)[before] + share * (i(vph)[found] - i(vph)[before])
  let off_pct = (1 - i_event / i(vph)[start]) * 100
  echo "off_pct = $&off_pct"
end
.endc
