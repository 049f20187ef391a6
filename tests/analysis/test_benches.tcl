#------------------------------------------------------------------------------
# test_benches.tcl  Testbench measurement code on a stand-in pixel
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

namespace eval anatest {
    variable standin [file join $root tests cases benches standin.spice]
    variable limits  [file join $root signoff csdvs.limits.toml]
    variable runs    0
}

#------------------------------------------------------------------------------
# testbench helpers
#------------------------------------------------------------------------------

# testbench deck on the stand-in
proc anatest::bench_deck {bench params iph photo} {
    variable standin
    variable root
    set path [file join $root build benches $bench.spice]
    if {![file exists $path]} {
        error "no $path; make netlists writes it"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list "* $bench on the stand-in pixel"]
    set state top
    set found {}
    foreach line $lines {
        switch -- $state {
            top {
                if {[string match {\*\*\*\* begin user architecture code*} $line]} {
                    set state user
                    continue
                }
                # The bias cell and its sources are left out, because they would load the
                # stand-in's supply.
                if {![string match xdut* $line] && [regexp {\m(vb_\w+|vdd_bias)\M} $line]} {
                    continue
                }
                if {[regexp {^xdut .* csdvs_pixel\s*$} $line]} {
                    set line "[string trimright $line] $params"
                    lappend found pixel
                } elseif {[regexp {^\S+ pd sink } $line]} {
                    lappend found photocurrent
                    if {$photo ne ""} { set line $photo }
                }
            }
            user {
                if {[string match {\*\*\*\* end user architecture code*} $line]} {
                    set state cells
                }
                continue
            }
            cells {
                if {[regexp {^\.subckt } $line]} {
                    set state cell
                    continue
                }
            }
            cell {
                if {[regexp {^\.ends} $line]} { set state cells }
                continue
            }
        }
        if {[regexp {^\.end\s*$} $line]} { continue }
        lappend deck $line
    }
    if {$found ne {pixel photocurrent}} {
        error "$path has no pixel instance and photocurrent source in that order"
    }
    lappend deck \
        ".param vdd = 1.2" \
        ".param iph = $iph" \
        ".include [file join $root build bias typ.spice]" \
        ".include $standin" \
        ".include [file join $root benches $bench.ctl]" \
        ".end"
    return [join $deck \n]\n
}

# printed figures by name
proc anatest::bench_run {bench params {iph 1n} {photo ""}} {
    variable runs
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    incr runs
    set deck [anatest::scratch_file benches/${bench}_$runs.cir [anatest::bench_deck $bench $params $iph $photo]]
    set code [catch {exec ngspice -b $deck 2>@1} output]
    if {$code} {
        error "ngspice failed on $deck: [lindex [split [string trim $output] \n] end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|no such vector|not available} $line]} {
            error "ngspice reports on $deck: [string trim $line]"
        }
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# single printed value
proc anatest::printed {figures name} {
    if {![dict exists $figures $name]} {
        return none
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times: $values"
    }
    return [lindex $values 0]
}

# absolute tolerance check
proc anatest::near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# locked limit rows
proc anatest::rows {} {
    variable limits
    set channel [open $limits r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach block [lrange [split [string map {[[spec]] \x01} $text] \x01] 1 end] {
        if {[regexp -line {^samples\s*=} $block] || [regexp -line {^stretch\s*=\s*true} $block]} {
            continue
        }
        if {![regexp -line {^figure\s*=\s*"([^"]+)"} $block -> figure]} {
            continue
        }
        set low  ""
        set high ""
        regexp -line {^min\s*=\s*(\S+)} $block -> low
        regexp -line {^max\s*=\s*(\S+)} $block -> high
        dict lappend rows $figure [list $low $high]
    }
    return $rows
}

# verdict against the limits
proc anatest::judged {bench figures} {
    dict for {figure bounds} [anatest::rows] {
        lassign [split $figure .] name value_name
        if {$name ne $bench} {
            continue
        }
        if {![dict exists $figures $value_name]} {
            return fail
        }
        foreach pair $bounds {
            lassign $pair low high
            foreach value [dict get $figures $value_name] {
                if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
                    return fail
                }
            }
        }
    }
    return pass
}

#------------------------------------------------------------------------------
# threshold testbench
#------------------------------------------------------------------------------

# Both ramps start at t_up = 0.1 ms of their own transient, with tau = 10 ms, and
# an output crosses vdd/2 5 ns after its pulse starts. An ON pulse starting at
# t_up + tau ln(1 + ON / 100) - 5 ns meets the photocurrent at (1 + ON / 100) iph,
# and an OFF pulse at t_up + tau ln(1 / (1 - OFF / 100)) - 5 ns meets
# (1 - OFF / 100) iph.
proc anatest::threshold_time {direction percent {tau 10e-3}} {
    set ratio [expr {$direction eq "on" ? 1 + $percent / 100.0 : 1 / (1 - $percent / 100.0)}]
    return [expr {100e-6 + $tau * log($ratio) - 5e-9}]
}

proc anatest::threshold_events {on_percent off_percent} {
    return "on1=[anatest::threshold_time on $on_percent] off1=[anatest::threshold_time off $off_percent]"
}

# ON pulse at 1.3 iph, OFF pulse at 0.75 iph
test benches-threshold-values {30 % and 25 % from events placed on the ramps} -body {
    set figures [anatest::bench_run threshold [anatest::threshold_events 30 25]]
    list [anatest::near [anatest::printed $figures on_pct] 30.0 0.01] \
         [anatest::near [anatest::printed $figures off_pct] 25.0 0.01] \
         [anatest::judged threshold $figures]
} -result {1 1 pass}

test benches-threshold-past-limits {45.5 % ON and 14.5 % OFF fail the rows} -body {
    set figures [anatest::bench_run threshold [anatest::threshold_events 45.5 14.5]]
    list [anatest::near [anatest::printed $figures on_pct] 45.5 0.01] \
         [anatest::near [anatest::printed $figures off_pct] 14.5 0.01] \
         [anatest::judged threshold $figures]
} -result {1 1 fail}

test benches-threshold-no-event {no event prints no threshold} -body {
    set figures [anatest::bench_run threshold ""]
    list [anatest::printed $figures on_pct] [anatest::printed $figures off_pct] \
         [anatest::judged threshold $figures]
} -result {none none fail}

# half-height pulses
test benches-threshold-garbled {outputs that never reach vdd/2 print no threshold} -body {
    set figures [anatest::bench_run threshold "on1=3m off1=10m high=0.5"]
    list [anatest::printed $figures on_pct] [anatest::printed $figures off_pct]
} -result {none none}

# The run stops at the first event of each ramp, so a second event does not move
# the figure.
test benches-threshold-early {events at 1 % and 2 % stop their ramps at once} -body {
    set params "[anatest::threshold_events 1 2] on2=[anatest::threshold_time on 20]\
        off2=[anatest::threshold_time off 20]"
    set figures [anatest::bench_run threshold $params]
    list [anatest::near [anatest::printed $figures on_pct] 1.0 0.01] \
         [anatest::near [anatest::printed $figures off_pct] 2.0 0.01] \
         [anatest::judged threshold $figures]
} -result {1 1 fail}

# pulses during the reset
test benches-threshold-before-ramp {pulses before the ramps start are not events} -body {
    set params "on1=20u off1=30u on2=[anatest::threshold_time on 30]\
        off2=[anatest::threshold_time off 25]"
    set figures [anatest::bench_run threshold $params]
    list [anatest::near [anatest::printed $figures on_pct] 30.0 0.01] \
         [anatest::near [anatest::printed $figures off_pct] 25.0 0.01] \
         [anatest::judged threshold $figures]
} -result {1 1 pass}

# slow ramps of tau = 100 ms
test benches-threshold-slow-values {30 % and 25 % on the slow ramps} -body {
    set params "on1=[anatest::threshold_time on 30 100e-3] off1=[anatest::threshold_time off 25 100e-3]"
    set figures [anatest::bench_run threshold_slow $params]
    list [anatest::near [anatest::printed $figures on_pct] 30.0 0.01] \
         [anatest::near [anatest::printed $figures off_pct] 25.0 0.01] \
         [anatest::judged threshold_slow $figures]
} -result {1 1 pass}

test benches-threshold-slow-past-limits {45.5 % ON and 14.5 % OFF fail the slow rows} -body {
    set params "on1=[anatest::threshold_time on 45.5 100e-3] off1=[anatest::threshold_time off 14.5 100e-3]"
    set figures [anatest::bench_run threshold_slow $params]
    list [anatest::near [anatest::printed $figures on_pct] 45.5 0.01] \
         [anatest::near [anatest::printed $figures off_pct] 14.5 0.01] \
         [anatest::judged threshold_slow $figures]
} -result {1 1 fail}

#------------------------------------------------------------------------------
# latency testbench
#------------------------------------------------------------------------------

# The steps start at t_on = 0.2 ms and t_off = 1.4 ms and take 1 us, so the
# latency counts from 0.2005 ms and 1.4005 ms to the crossing 5 ns into a pulse.
# Pulses at 208.495 us and 1413.495 us give 8 us and 13 us.
test benches-latency-values {8 us and 13 us from pulses after the steps} -body {
    set figures [anatest::bench_run latency "on1=208.495u off1=1413.495u"]
    list [anatest::near [anatest::printed $figures on_us] 8.0 0.001] \
         [anatest::near [anatest::printed $figures off_us] 13.0 0.001] \
         [anatest::judged latency $figures]
} -result {1 1 pass}

test benches-latency-past-limit {50.5 us fails the row} -body {
    set figures [anatest::bench_run latency "on1=250.995u off1=1413.495u"]
    list [anatest::near [anatest::printed $figures on_us] 50.5 0.001] \
         [anatest::judged latency $figures]
} -result {1 fail}

test benches-latency-no-event {no event prints no latency} -body {
    set figures [anatest::bench_run latency ""]
    list [anatest::printed $figures on_us] [anatest::printed $figures off_us] \
         [anatest::judged latency $figures]
} -result {none none fail}

#------------------------------------------------------------------------------
# leak testbench
#------------------------------------------------------------------------------

# The output starts at 0.64 V at 50 us and drifts by D V/s. The first window
# (0.55 to 2.55 ms) averages 0.64 + 1.5e-3 D, and the slope of a straight line is
# D. Falling at 0.01 V/s towards the ON trip at 0.52 V gives a rate of
# 0.01 / (0.639985 - 0.52) = 0.083344 Hz, and rising at 0.01 V/s towards the OFF
# trip at 0.8 V gives 0.01 / (0.8 - 0.640015) = 0.062506 Hz.
proc anatest::leak_params {drift} {
    return "drift=$drift on1=21m t_trip_on=21m trip_on=0.52 off1=23m t_trip_off=23m trip_off=0.8"
}

test benches-leak-falling {falling drift against the ON trip} -body {
    set figures [anatest::bench_run leak [anatest::leak_params -0.01]]
    list [anatest::near [anatest::printed $figures rate_hz] 0.083344 1e-5] \
         [anatest::judged leak $figures]
} -result {1 pass}

test benches-leak-rising {rising drift against the OFF trip} -body {
    set figures [anatest::bench_run leak [anatest::leak_params 0.01]]
    anatest::near [anatest::printed $figures rate_hz] 0.062506 1e-5
} -result 1

# -0.1213 V/s gives 0.1213 / (0.64 - 1.5e-3 * 0.1213 - 0.52) = 1.01237 Hz, just past the limit
test benches-leak-past-limit {1.012 Hz fails the row} -body {
    set figures [anatest::bench_run leak [anatest::leak_params -0.1213]]
    list [anatest::near [anatest::printed $figures rate_hz] 1.01237 1e-4] \
         [anatest::judged leak $figures]
} -result {1 fail}

# an ON event 10 ms into the hold gives 1 / (10.05 ms + 5 ns - 50 us) = 99.99995 Hz
test benches-leak-event-in-hold {an event within the hold gives its rate} -body {
    set figures [anatest::bench_run leak "on1=10.05m"]
    list [anatest::near [anatest::printed $figures rate_hz] 99.99995 1e-3] \
         [anatest::judged leak $figures]
} -result {1 fail}

test benches-leak-no-trip {a drift without its trip event prints no rate} -body {
    set figures [anatest::bench_run leak "drift=-0.01"]
    list [anatest::printed $figures rate_hz] [anatest::judged leak $figures]
} -result {none fail}

#------------------------------------------------------------------------------
# static testbench
#------------------------------------------------------------------------------

# The supply carries idd and the photocurrent of 1 nA, so 29 nA reads 30 nA and
# 39.5 nA reads 40.5 nA, just past the limit.
test benches-static-value {30 nA from 29 nA and the photocurrent} -body {
    set figures [anatest::bench_run static "idd=29n"]
    list [anatest::near [anatest::printed $figures idd_na] 30.0 1e-3] \
         [anatest::judged static $figures]
} -result {1 pass}

test benches-static-past-limit {40.5 nA fails the row} -body {
    set figures [anatest::bench_run static "idd=39.5n"]
    list [anatest::near [anatest::printed $figures idd_na] 40.5 1e-3] \
         [anatest::judged static $figures]
} -result {1 fail}

test benches-static-event {an event in the window prints no current} -body {
    set figures [anatest::bench_run static "idd=29n on1=1m"]
    anatest::printed $figures idd_na
} -result none

#------------------------------------------------------------------------------
# rearm testbench
#------------------------------------------------------------------------------

# iph = 1 nA rises as 4^((t - 1 ms) / 20 ms) to 21 ms and falls back by 41 ms.
# ON pulses where it reaches 1.3^k nA (k = 1..4) and OFF pulses where it falls
# to 1.3^4 0.75^j nA (j = 1..3) give four lines of 30 % and three of 25 %.
proc anatest::rearm_times {} {
    set params {}
    set ratio [expr {20e-3 / log(4)}]
    for {set k 1} {$k <= 4} {incr k} {
        lappend params on$k=[expr {1e-3 + $ratio * $k * log(1.3) - 5e-9}]
    }
    for {set j 1} {$j <= 3} {incr j} {
        set current [expr {1.3 ** 4 * 0.75 ** $j}]
        lappend params off$j=[expr {21e-3 + $ratio * log(4 / $current) - 5e-9}]
    }
    return [join $params " "]
}

test benches-rearm-values {every event against the previous one} -body {
    set figures [anatest::bench_run rearm [anatest::rearm_times]]
    set near 1
    foreach value [dict get $figures on_pct] {
        set near [expr {$near && [anatest::near $value 30.0 0.01]}]
    }
    foreach value [dict get $figures off_pct] {
        set near [expr {$near && [anatest::near $value 25.0 0.01]}]
    }
    list [llength [dict get $figures on_pct]] [llength [dict get $figures off_pct]] $near \
         [anatest::printed $figures on_events] [anatest::printed $figures off_events] \
         [anatest::judged rearm $figures]
} -result {4 3 1 4 3 pass}

# One event each way on a slow ramp, 5 nA rising to 8 nA by 21 ms and falling to
# 4 nA by 41 ms. ON at 6.4 nA (10.333 ms) after the reset at 5 nA is 28 %, OFF at
# 4.7 nA (37.5 ms) after the reset at 6.4 nA is 26.5625 %, and no reset follows,
# so each count is 1.
test benches-rearm-one-event-each-way {one event each way fails the counts} -body {
    set figures [anatest::bench_run rearm "on1=10.333328m off1=37.499995m" 5n \
        {iph pd sink pwl(0 5n 1m 5n 21m 8n 41m 4n 42m 4n)}]
    list [anatest::near [anatest::printed $figures on_pct] 28.0 0.01] \
         [anatest::near [anatest::printed $figures off_pct] 26.5625 0.01] \
         [expr {[anatest::printed $figures on_events] < 3}] \
         [expr {[anatest::printed $figures off_events] < 3}] \
         [anatest::judged rearm $figures]
} -result {1 1 1 1 fail}

# two ON events of 30 % and one of 45.5 %, each count at its limit
proc anatest::rearm_past {} {
    set ratio [expr {20e-3 / log(4)}]
    set params {}
    set level 0.0
    foreach step {1.3 1.3 1.455} {
        set level [expr {$level + log($step)}]
        lappend params on[expr {[llength $params] + 1}]=[expr {1e-3 + $ratio * $level - 5e-9}]
    }
    set top [expr {exp($level)}]
    for {set j 1} {$j <= 3} {incr j} {
        set current [expr {$top * 0.75 ** $j}]
        lappend params off$j=[expr {21e-3 + $ratio * log(4 / $current) - 5e-9}]
    }
    return [join $params " "]
}

test benches-rearm-past-limit {a 45.5 % event fails the row} -body {
    set figures [anatest::bench_run rearm [anatest::rearm_past]]
    list [lindex [dict get $figures on_pct] end] [anatest::printed $figures on_events] \
         [anatest::judged rearm $figures]
} -match regexp -result {^45\.(49\d*|5\d*) 3 fail$}

# three ON events at 1.3^k nA, then two OFF events at 1.3^3 0.75^j nA, one short of the limit
test benches-rearm-two-events {two OFF events fail the count} -body {
    set ratio [expr {20e-3 / log(4)}]
    set params {}
    for {set k 1} {$k <= 3} {incr k} {
        lappend params on$k=[expr {1e-3 + $ratio * $k * log(1.3) - 5e-9}]
    }
    for {set j 1} {$j <= 2} {incr j} {
        lappend params off$j=[expr {21e-3 + $ratio * log(4 / (1.3 ** 3 * 0.75 ** $j)) - 5e-9}]
    }
    set figures [anatest::bench_run rearm [join $params " "]]
    list [anatest::printed $figures off_events] [anatest::judged rearm $figures]
} -result {2 fail}

test benches-rearm-no-event {no event prints zero counts and no contrast} -body {
    set figures [anatest::bench_run rearm ""]
    list [anatest::printed $figures on_events] [anatest::printed $figures off_events] \
         [dict exists $figures on_pct] [anatest::judged rearm $figures]
} -result {0 0 0 fail}
