*------------------------------------------------------------------------------
* leak.ctl  Round hold windows for the hand-analysis tests
*------------------------------------------------------------------------------

.param t_release  = 50u
.param t_hold     = 10m
.param t_settle   = 1m
.param t_average  = 2m
