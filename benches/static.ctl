*------------------------------------------------------------------------------
* static.ctl  Supply current of the pixel at rest
*------------------------------------------------------------------------------

* release and averaging window
.param t_release = 50u
.param t_from    = 0.5m
.param t_end     = 1.5m
* time step of 1 us
.param steps     = 1500
* values for the control block
.csparam t_from  = {t_from}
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

* mean current without events
let half   = v(vdd)[0] / 2
let window = time ge t_from
let events = vecmax(window * ((v(on_out) gt half) + (v(off_out) gt half)))
if events eq 0
  meas tran idd_mean avg i(vpix) from=$&t_from to=$&t_end
  let idd_na = -idd_mean * 1e9
  echo "idd_na = $&idd_na"
end
.endc
