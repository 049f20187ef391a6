#------------------------------------------------------------------------------
# document.tcl  Writes doc/analysis.md and prints every expected figure
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] report.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval analysis::document {
    variable lines {}
}

#------------------------------------------------------------------------------
# text helpers
#------------------------------------------------------------------------------

# paragraph, table or heading
proc analysis::document::add {args} {
    variable lines
    foreach text $args {
        lappend lines $text ""
    }
}

# values per corner
proc analysis::document::per_corner {script} {
    set parts {}
    foreach corner [analysis::corner_names] {
        lappend parts "[uplevel 1 [list apply [list {corner} $script] $corner]] at $corner"
    }
    return "[join [lrange $parts 0 end-1] {, }] and [lindex $parts end]"
}

# range over the corners
proc analysis::document::span {script {format %.1f}} {
    set values {}
    foreach corner [analysis::corner_names] {
        lappend values [uplevel 1 [list apply [list {corner} $script] $corner]]
    }
    return "[format $format [tcl::mathfunc::min {*}$values]] to [format $format [tcl::mathfunc::max {*}$values]]"
}

# passives changed for one calculation
proc analysis::document::with_passives {changes script} {
    set saved $analysis::passives
    try {
        dict for {name value} $changes {
            dict set analysis::passives $name value $value
        }
        return [uplevel 1 $script]
    } finally {
        set analysis::passives $saved
    }
}

#------------------------------------------------------------------------------
# section tables
#------------------------------------------------------------------------------

# cases past a limit
proc analysis::document::count_past {edge limit} {
    set count 0
    foreach corner [analysis::corner_names] {
        foreach iph {1e-9 25e-9} {
            if {[analysis::comparator::threshold $corner $edge $iph {c1_scale 0.5}] > $limit} {
                incr count
            }
        }
    }
    return $count
}

# C2 against leak rate
proc analysis::document::c2_table {} {
    set header [list "C2 units" "C1, Ch, C2" "MIM area (um^2)"]
    foreach corner [analysis::corner_names] { lappend header "$corner (Hz)" }
    set rows {}
    foreach units {1 2 3 4} {
        set c1 [expr {20 * $units}]
        set ch [expr {int(round($c1 / [analysis::surround::gain tt_27 1e-9]))}]
        set row [list $units "$c1, $ch, $units"]
        analysis::document::with_passives [list c1_units $c1 ch_units $ch c2_units $units] {
            lappend row [analysis::report::fixed [analysis::differencing::area] 0]
            foreach corner [analysis::corner_names] {
                lappend row [analysis::report::fixed [analysis::leak::rate $corner] 3]
            }
        }
        lappend rows $row
    }
    return [analysis::report::table $header $rows]
}

# off devices and their leakage
proc analysis::document::off_table {} {
    set rows {}
    foreach {device role} {
        Mr    "reset switch, between resets"
        Mlogn "event and reset logic, nMOS"
        Mlogp "event and reset logic, pMOS"
    } {
        set row [list $device [analysis::size $device type] "[analysis::size $device w] / [analysis::size $device l]" $role]
        lappend row [analysis::report::engineering [analysis::off_current ff_85 $device] A]
        lappend rows $row
    }

    # logic size in thin oxide
    lappend rows [list "(Mlogn in thin oxide)" sg13_lv_nmos "[analysis::size Mlogn w] / [analysis::size Mlogn l]" \
        "the logic size in thin oxide" [analysis::report::engineering [analysis::kit ff_85 ioff_lv_logic] A]]
    return [analysis::report::table {device type "W / L (um)" role "off current at ff_85"} $rows]
}

# A row is at risk when its margin is under a quarter of its window, or of its one limit where
# it has one. A limit of 0 counts as 1.
proc analysis::document::at_risk {margin least most} {
    if {$least ne "" && $most ne ""} {
        set span [expr {$most - $least}]
    } else {
        set span [expr {abs($most ne "" ? $most : $least)}]
    }
    if {$span == 0} { set span 1.0 }
    return [expr {$margin < 0.25 * $span}]
}

# rows short of margin
proc analysis::document::risks {} {
    set rows {}
    foreach entry [analysis::figures::table] {
        lassign $entry row corner iph value least most margin unit stretch
        set limit [string trim "[expr {$least eq "" ? "" : ">= $least"}] [expr {$most eq "" ? "" : "<= $most"}]"]
        set label [analysis::report::current_label $iph]

        # No event is allowed, so the residual swing is judged against the trip.
        if {$row eq "array_uniform"} {
            set share [analysis::figures::uniform_share $corner $iph]
            if {$share > 0.75} {
                lappend rows [list $row $corner $label \
                    "[analysis::report::fixed [expr {100 * $share}] 0] % of the nearer trip" $limit \
                    "residual near the trip"]
            }
            continue
        }
        if {[analysis::document::at_risk $margin $least $most]} {
            set state [expr {$margin < 0 ? "missed" : "margin under a quarter of its limit"}]
            if {$stretch} { append state " (stretch row)" }
            set expected [analysis::report::fixed $value 2]
            if {$expected ne "none"} { append expected " $unit" }
            lappend rows [list $row $corner $label $expected $limit $state]
        }
    }
    return $rows
}

#------------------------------------------------------------------------------
# document text
#------------------------------------------------------------------------------

proc analysis::document::build {} {
    variable lines
    set lines {}
    set vdd [analysis::vdd tt_27]

    analysis::document::add \
        "# csdvs pixel hand analysis at 1.2 V" \
        "This file is generated by \`make analysis\` (analysis/document.tcl) from analysis/sizes.tcl,\
         bias/typ.tcl, the hold windows of benches/leak.ctl and the device table analysis/devices.tcl,\
         which \`make devices\` measures with the ngspice decks of analysis/decks/ and the netlists of\
         build/netlist/. Change the sources and run \`make analysis\` instead of editing it."

    analysis::document::add "## 1. Design" \
        "The pixel follows the CSDVS paper (\"Center-Surround Dynamic Vision Sensor\", section II, Fig. 1)\
         at $vdd V. A photoreceptor (Mfb, Mn, load Mpr) turns the photodiode current into Vpr, which\
         rises by U_T / kappa for each e-fold of current. The source follower Msf1 gives the centre\
         signal Vp+. Unlike the paper, the surround path is turned over. The thick-oxide nMOS Minv on Vp+\
         drives a diode-connected pMOS Md, and the 2T follower Msf2 / Mb2 drives the network node Vs. The\
         differencing amplifier (Mdp, Mdn) sums C1 from Vp+ and Ch from Vs over C2, and is reset by Mr.\
         Two comparators on the amplifier output set the ON and OFF trips from bias current ratios." \
        "Every device that sits on the floating node or must stay off is thick oxide (sg13_hv), and every\
         bias sink is a thick-oxide nMOS mirror. Thin-oxide nMOS are used only where they carry a bias\
         current: Mfb, Msf1 and Msf2."

    analysis::document::add "## 2. Bias set" \
        "The bias set bias/typ.tcl holds the reference currents below. The bias cell mirrors each of them\
         into the pixel at 1:1." \
        [analysis::report::bias_table]

    analysis::document::add "## 3. Device sizes" \
        "Each device is listed below with its type, size, count of parallel units and the reason for it." \
        [analysis::report::size_table] \
        "The passive values and the estimates taken by the analysis are listed below." \
        [analysis::report::passive_table]

    analysis::document::add "## 4. Operating point" \
        "The node voltages follow from the device table in weak inversion. Vp+ sits U_T ln(I / i_sf1)\
         from pd because Mfb and Msf1 are the same device with the same gate, and the reset level is\
         VDD less the V_SG of Mdp at i_dn. The table gives the node voltages at every corner and\
         photocurrent." \
        [analysis::report::level_table]

    analysis::document::add "## 5. Decisions"

    set inverter_1n [analysis::document::span {expr {1e9 * [analysis::surround::inverter_current $corner 1e-9]}} %.2f]
    analysis::document::add "### 5.1 Surround inverter turned over" \
        "The pMOS inverter of the paper has no bias point on Vp+ at $vdd V, because Vp+ sits near\
         [analysis::report::fixed [analysis::follower::vpp tt_27 1e-9] 2] V and a pMOS there is driven\
         far into conduction. Minv is an nMOS on Vp+ of the same type as Mn, so its current is a ratio of\
         i_pr set by the photocurrent, I_inv = i_pr (W/L)_inv / (W/L)_n (I / i_sf1)^kappa. It is\
         $inverter_1n nA at 1 nA over the five corners, and tracks process and temperature with the\
         photoreceptor." \
        "The inverter current at every corner and photocurrent is given below." \
        [analysis::report::inverter_table]

    analysis::document::add "### 5.2 Well of Mr on the amplifier output" \
        "Mr sits in its own n-well, tied to its terminal on the amplifier output, and the dummy Mx\
         shares that well. Right after a reset the p+ diffusions of Mr and Mx on the floating node stand\
         at the pedestal voltage against the well. Between resets the well follows the output, so an\
         output that falls by a trip distance below the floating node forward-biases both junctions, and\
         their current pulls the floating node back toward the reset level. On a ramp of 10 ms per e-fold\
         that pull is small against the signal. On a ramp of 100 ms per e-fold it holds the output short\
         of the ON trip at the hot corners, so the row threshold_on_slow misses at ff_85 and ss_85 (README\
         section 6). A well on VDD reverse-biases the junctions instead, and their leakage then fires ON\
         events by itself. A well held at the reset level between resets keeps both junctions near zero\
         bias at any swing, and is not in the pixel yet (doc/design_review.rst, A1). A well tied to the\
         floating node would add the n-well to substrate junction there, which the PDK does not model."

    analysis::document::add "### 5.3 No thin oxide on the floating node" \
        "Mdp, Mr and the dummy Mx are sg13_hv_pmos. The thin oxide would tunnel\
         [analysis::report::engineering [expr {[analysis::kit ff_85 tunnel_lv] * [analysis::size Mdp w] * [analysis::size Mdp l]}] A]\
         through an lv gate of the size of Mdp at ff_85 (tunnel_lv of the device table). With thick oxide\
         the model gives no gate current, and the sum of every current into the node stays in the\
         attoampere to femtoampere range of the table below." \
        "After a reset the junctions of Mr and Mx see the pedestal p of section 5.9 and pass\
         I_s (1 - e^(-p / U_T)), where I_s is their current at full reverse bias. The current flows\
         onto the pedestal itself, so e^(p / U_T) relaxes as a single exponential with the time\
         constant C U_T / I_s, C being C2 as the charge sees it (section 5.9). The leak rate is taken\
         as the leak testbench reads it. The slope runs between the mean outputs over a\
         [analysis::report::engineering [dict get $analysis::hold average] s] window that starts\
         [analysis::report::engineering [dict get $analysis::hold settle] s] after the release and over\
         the last [analysis::report::engineering [dict get $analysis::hold average] s] of the\
         [analysis::report::engineering [dict get $analysis::hold hold] s] hold (benches/leak.ctl), and\
         the distance is the trip plus the pedestal of the first window." \
        "The table lists each current into the floating node at the pedestal, the drift at the reset and\
         over the hold, the rate, and the pedestal at which the rate would reach 1 Hz." \
        [analysis::report::leak_table]

    set vpr_span [analysis::document::span {lindex [dict get [analysis::budget::headroom $corner 1e-10] Mn] 0} %.3f]
    analysis::document::add "### 5.4 Photoreceptor without cascode" \
        "Mn is thick oxide, which lifts pd to [analysis::document::span {dict get [analysis::photoreceptor::levels $corner 1e-9] pd} %.2f] V\
         and keeps Vpr, the drain of Mn, at $vpr_span V at 0.1 nA over the corners (section 6).\
         A cascode would have to fit between 4 U_T above ground and Vpr - 4 U_T, a window of\
         [analysis::report::fixed [expr {1000 * ([lindex [dict get [analysis::budget::headroom ff_85 1e-10] Mn] 0] - 8 * [analysis::corner_thermal_voltage ff_85])}] 0] mV\
         at ff_85 and 0.1 nA, and it would need a bias voltage that does not track the corners. Without\
         it the loop gain of the photoreceptor is [analysis::document::span {analysis::photoreceptor::loop_gain $corner} %.0f],\
         which is enough for the Miller result of section 10, so the cascode is left out."

    set r_on  [expr {[analysis::bias i_on]  / [analysis::size Mcon m]  / ([analysis::bias i_dn] / [analysis::size Mdp m])}]
    set r_off [expr {([analysis::bias i_dn] / [analysis::size Mdp m]) / ([analysis::bias i_off] / [analysis::size Mcoff m])}]
    analysis::document::add "### 5.5 Comparator trips from bias ratios" \
        "Each comparator input is a count of the unit of Mdp, so at the reset level it carries i_dn per\
         unit. The ON comparator trips when the output has fallen by (U_T / kappa_p) ln [format %.1f $r_on],\
         the ratio of its sink current per unit to i_dn per unit. The OFF comparator, four units on\
         i_off, trips when the output has risen by (U_T / kappa_p) ln [format %.1f $r_off]. A change of\
         ln I moves Vp+ by U_T and the output by the testbench gain G times that, so the threshold in\
         ln I is ln(r) / (kappa_p G). U_T cancels, which is why the threshold holds over temperature.\
         What remains is kappa_p, the gain and the dark current of the photodiode (section 5.8)." \
        "Over the corners the ON threshold is\
         [analysis::document::span {analysis::comparator::threshold $corner on 1e-9}] % at 1 nA and\
         [analysis::document::span {analysis::comparator::threshold $corner on 25e-9}] % at 25 nA, and\
         the OFF threshold is [analysis::document::span {analysis::comparator::threshold $corner off 1e-9}] %\
         and [analysis::document::span {analysis::comparator::threshold $corner off 25e-9}] %. All of\
         them lie inside 15 to 45 % (section 8). The trips use the EKV interpolation of the specific\
         current, so the moderate inversion of the ON input at i_on is counted."

    set area [analysis::differencing::area]
    analysis::document::add "### 5.6 Capacitors and loop gain" \
        "C1, Ch and C2 are [analysis::passive c1_units], [analysis::passive ch_units] and\
         [analysis::passive c2_units] MIM units of [analysis::passive unit_w] x [analysis::passive unit_w] um,\
         [format %.0f $area] um^2 of MIM before spacing and dummies. Ch cancels a uniform stimulus when\
         Ch = C1 / g_s, with g_s the gain from Vp+ to Vs. As g_s is\
         [analysis::document::span {analysis::surround::gain $corner 1e-9} %.3f], Ch is the number of units\
         needed at tt_27, rounded to a whole unit. Over the corners the rounding and the spread of g_s leave\
         [analysis::document::span {expr {100 * [analysis::figures::uniform_share $corner 5e-9]}} %.1f] % of\
         the nearer trip on the output for the uniform 5 nA +- 2.5 nA sine of row 5." \
        "The floating node carries [analysis::report::engineering [analysis::differencing::input_capacitance tt_27] F],\
         so the feedback factor is [format %.4f [analysis::differencing::feedback tt_27]]. The closed-loop\
         gain is then within 10 % of C1 / C2 only for an open-loop gain above the column \"A0 for 90 %\"\
         of the table below. The single stage gives\
         [analysis::document::span {analysis::differencing::open_loop_gain $corner} %.0f] from the measured\
         Early voltages of Mdp and Mdn, so the thresholds are designed with the real closed-loop gain.\
         The table gives the following per corner: the open-loop gain, the open-loop gain needed for\
         90 % of C1 / C2, the closed-loop and single-pixel testbench gains (section 14), the surround\
         gain, the Ch units it asks for, the two trips and the MIM unit capacitance." \
        [analysis::report::amplifier_table] \
        "C2 sets the balance between area and row 4. The reset leaves a fixed charge on the floating\
         node, so the pedestal falls as 1 / C2 and the drift it drives as 1 / C2^2, while the MIM area\
         grows with C2. The table below gives the area and the leak rate at each corner for C2 of one to\
         four units. Three units keep the leak rate under 1 Hz at ff_85 with the reset charge of\
         section 5.9, taken as the same for every C2." \
        [analysis::document::c2_table]

    analysis::document::add "### 5.7 Devices that must be off" \
        "In normal operation only Mr, between resets, and the logic of the event and reset path are off,\
         and all of them are thick oxide. The table gives the off current of each at ff_85 with VDD\
         across it, as \`make devices\` measures it at the device's own W and L. For comparison it also\
         gives that of a thin-oxide nMOS of the logic size, which alone would take a large share of the\
         40 nA budget. Off currents are not scaled per square, because thin-oxide nMOS of different\
         sizes do not follow W/L. Mfb (1 / 2 um) passes\
         [analysis::report::engineering [analysis::off_current ff_85 Mfb] A] at ff_85,\
         [format %.1f [expr {[analysis::off_current ff_85 Mfb] / ([analysis::kit ff_85 ioff_lv_logic] * [analysis::size Mfb w] / [analysis::size Mfb l] * [analysis::size Mlogn l] / [analysis::size Mlogn w])}]]\
         times the thin-oxide figure of the table scaled to its W/L." \
        [analysis::document::off_table]

    analysis::document::add "### 5.8 Dark current of the photodiode" \
        "The dantenna model of the PDK leaks\
         [analysis::document::per_corner {analysis::report::engineering [analysis::photoreceptor::dark $corner] A}]\
         at 0.4 V. Almost all of it comes from its corner term, so the leakage does not shrink with the\
         diode. The pixel sees the photocurrent and this current together, so a trip needs a\
         photocurrent change larger by 1 + I_dark / I_ph. At 1 nA this raises the thresholds by up to\
         [analysis::report::fixed [expr {100 * [analysis::photoreceptor::dark ff_85] / 1e-9}] 0] % of\
         their value at 85 C. At 100 pA the dark current is larger than the photocurrent."

    set read [analysis::report::engineering [dict get $analysis::reset_values T_SETTLE] s]
    set cancel [analysis::leak::cancellation]
    analysis::document::add "### 5.9 Reset pedestal" \
        "Mr returns its channel charge to the floating node when it opens, and the dummy Mx, driven by\
         the inverted reset, takes up charge of the other sign. \`make devices\` measures the sum with\
         analysis/decks/reset.cir.in at every corner. The deck releases one reset of the pixel netlist\
         with its bias cell at 1 nA and integrates the current into fl through the terminals of Mr and\
         Mx up to $read after the edge. The gates are driven by the reset logic of the pixel, so the\
         edges have its own slope. The charge depends on the impedance at Vs during the edge, so the\
         deck holds Vs as the leak testbench does." \
        "The estimate of each part takes the channel capacitance cgg_on - 2 cgd_off and the threshold\
         vgs_1n + (U_T / kappa) ln(I_spec W / L / 1 nA) of the device table, with fl at the reset level\
         and the gates swinging rail to rail. Mr gives fl its overlap charge and Mx takes both of its\
         own, and nearly all of the channel charge of either goes to or comes from fl, because fl is\
         by far the larger capacitance during the edge. The sum is a difference of charges up to\
         [format %.1f $cancel] times larger than itself, which the estimate cannot resolve, so the\
         analysis takes the measured sum." \
        "The amplifier holds fl within 1 / (A0 + 1) of the output step, so a charge Q gives the pedestal\
         p = -Q / (C2 + (C_in - C2) / (A0 + 1)), which is used for every figure that rests on the\
         pedestal. The table gives, per corner, the rise of the gate of Mr, the charge of each part with\
         its estimate, the sum, and the pedestal of the run against the one from the sum." \
        [analysis::report::reset_table]

    analysis::document::add "## 6. Headroom" \
        "The table gives every V_DS in mV against 4 U_T, for each corner and photocurrent. Its last\
         column names the device with the minimum margin over 4 U_T. Mdp is taken at the OFF trip and\
         Mdn at the ON trip, the two ends of the output swing." \
        [analysis::report::headroom_table] \
        "The branch currents of the same devices are listed below." \
        [analysis::report::branch_current_table]

    analysis::document::add "## 7. Static current" \
        "The static current of one pixel at 1 nA is given below per branch at every corner, against the\
         40 nA limit. The ON comparator carries i_dn per unit because its sink is stronger than its\
         input, and the OFF comparator carries its sink current." \
        [analysis::report::static_table]

    analysis::document::add "## 8. Expected figures" \
        "The table gives the expected value of every row at every corner and its margin to the limit,\
         in the unit of the specification." \
        [analysis::report::figure_table]

    analysis::document::add "## 9. Space constant" \
        "The space constant is L = 1 / sqrt(R G) (\"Center-Surround Dynamic Vision Sensor\", section\
         III.D), with R one rhigh link of [analysis::passive rhigh_w] x [analysis::passive rhigh_l] um and\
         G = i_sf2 / U_T. The table gives L over the resistor corners at half, once and twice i_sf2." \
        [analysis::report::space_table]

    analysis::document::add "## 10. Photoreceptor bandwidth" \
        "The bandwidth is g_m / (2 pi (C_pr + C_pd / (1 + G_m R_o))) (\"Pixel Design of Gain-Boosted\
         Event-Based Vision Sensor to Control Event Noise and Latency at Low Illuminance\", section II.2,\
         equation 4). Here g_m = kappa I / U_T, with kappa of Mfb from the op of the device table at its\
         own source voltage and I the sum of the photocurrent and the dark current. The table gives the\
         loop gain and the bandwidth at three photocurrents." \
        [analysis::report::bandwidth_table]

    analysis::document::add "## 11. Mismatch" \
        "The trip spread is the Pelgrom spread (the A_VT of the PDK) of Mdp against the comparator input\
         and of Mdn against the comparator sink, referred to the output. The threshold spread is the trip\
         spread over the testbench gain. The gain of the amplifier, the pedestal and the photoreceptor\
         add spread that is not counted here. Both spreads are given per corner below." \
        [analysis::report::mismatch_table]

    set risks [analysis::document::risks]
    if {[llength $risks] == 0} {
        analysis::document::add "## 12. Rows at risk" \
            "No row falls inside a quarter of its limit at any corner."
    } else {
        analysis::document::add "## 12. Rows at risk" \
            "The rows below are missed, or fall inside a quarter of their limit, at some corner." \
            [analysis::report::table {row corner I_ph expected limit state} $risks]
    }
    analysis::document::add \
        "The rearm event rows need 3 events, the minimum that thresholds inside 15 to 45 % give\
         (1.45^3 < 4). A ramp at that count has none to spare, because an ON reset that ends lower on\
         the rising ramp leaves the falling ramp less to cover." \
        "The leak row rests on the reset charge measured in section 5.9 and on the relaxation of\
         section 5.3, which also gives the pedestal at which each corner reaches 1 Hz. The cmp_mirror_on\
         fault rests on the latency testbench (section 15)."

    analysis::document::add "## 13. Comparisons with simulation" \
        "tests/analysis/test_compare.tcl simulates the small netlists of analysis/decks/ at the named\
         corners and fails outside 30 % of the hand value. The comparisons and their decks are listed\
         below." \
        [analysis::report::table {comparison deck} {
            {"photoreceptor bandwidth at 1 and 0.5 nA"           photoreceptor_ac}
            {"space constant on a 41-node chain"                 chain}
            {"inverter and static currents at tt_27 and ff_85"   pixel_dc}
            {"sum of currents into the floating node at ff_85"   leak_op}
            {"off currents of Mr and the logic devices at ff_85" off_dc}
        }] \
        "\`make test\` runs them and prints one line per comparison with the simulated value, the hand\
         value and their ratio. tests/analysis/test_pixel_figures.tcl holds the signed-off testbench\
         figures against the hand values, the leak rate within 30 % at tt_27, ff_85 and ss_85."

    analysis::document::add "## 14. Testbench conditions" \
        "A single-pixel testbench holds r_e and r_n at the quiescent Vs of the tile, taken from a first\
         operating point with them open. Vs is then held through two links of\
         [analysis::report::engineering [analysis::surround::link_resistance tt_27] Ohm], and only\
         [format %.2f [expr {100 * [analysis::surround::held_share tt_27]}]] % of the follower's drive\
         reaches it at tt_27. The testbench gain of section 5.6 counts this surround error and lies\
         [analysis::document::span {expr {100 * (1 - [analysis::differencing::bench_gain $corner 1e-9] / [analysis::differencing::closed_loop_gain $corner])}} %.2f] %\
         below the closed-loop gain." \
        "The leak currents are femtoamperes, far below the default current tolerance of ngspice\
         (abstol, 1 pA), so a transient at default tolerances does not resolve them. The leak testbench\
         must set its tolerances for that."

    set on_out  [analysis::document::count_past on 45]
    set off_out [analysis::document::count_past off 45]
    analysis::document::add "## 15. Planted faults" \
        "C_diff 10:1 halves C1 to [expr {[analysis::passive c1_units] / 2}] units. The ON threshold then\
         passes 45 % in $on_out of the 10 corner and photocurrent cases and the OFF threshold in $off_out,\
         so the fault cdiff_10to1 names threshold_on. The thresholds with C1 halved are given below." \
        [analysis::report::fault_table] \
        "For the latency faults the sink of one comparator in the pixel is mis-sized by ten, while its\
         master in the bias cell keeps its size. Only the change that lengthens an edge is of use, which\
         is the OFF sink's L typed 10x (i_off / 10) and the ON sink's W typed 10x (i_on x 10). The\
         opposite changes shorten the edges. With i_on / 10 the ON trip lies above the reset level, so\
         that comparator fires at once (0 us in the table). The estimate is a first-order approach of\
         the output to its whole swing, so it is weak where the trip nears that swing, as it does for\
         i_on x 10. The latency testbench on the faulted schematics (signoff run signoff/csdvs.toml\
         --only faults, 2026-12-21) gave no ON event at any corner for i_on x 10, so cmp_mirror_on\
         fails latency_on everywhere. For i_off / 10 it gave 30 to 68 us, 0.38 to 0.42 of the\
         estimate, and cmp_mirror_off fails latency_off at ff_85 and ss_85." \
        "The latency of each edge with its sink mis-sized is given below." \
        [analysis::report::mirror_fault_table]

    return [join [lrange $lines 0 end-1] \n]\n
}

# report file and console lines
proc analysis::document::main {{path ""}} {
    if {$path eq ""} {
        set path [file join $analysis::root doc analysis.md]
    }
    analysis::setup
    set text [analysis::document::build]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set missed [analysis::report::print_figures]
    puts "analysis: report in [string range $path [string length $analysis::root/] end]"
    return $missed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {analysis::document::main {*}$argv} message]} {
        puts stderr "analysis: $message"
        exit 1
    }
}
