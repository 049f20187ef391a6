==================================
bohprimitives: design review table
==================================

This table answers every finding of "Design review of the architecture", and in section 8 a
finding in the project's own documents. Each row gives the failing case, its severity, the fix
taken or the reason for none, and the test or run that covers it with its result. A cover that is
not built yet is named as what will cover it.


1. Severity
-----------

Severity is judged from the failing case alone, on the scale below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Severity
     - Meaning
   * - critical
     - A row of the specification fails at some corner, or a cell that would be signed off is
       wrong.
   * - major
     - A check, testbench or figure can be wrong or can hide a fault.
   * - minor
     - The finding costs time or CI minutes only.
   * - none
     - The finding records a result to keep and holds no fault.


2. Findings of the architecture review
--------------------------------------

The findings table of "Design review of the architecture" (R1 to R11) is answered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 22 19 8

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - R1
     - The surround inverter of "Center-Surround Dynamic Vision Sensor" (pMOS Minv on Vp+) has
       no bias point at 1.2 V.
     - The lv nMOS conduct at V_GS = 0 (1.2/1.2 um passes 0.25 nA at 27 C and 2.9 nA at 85 C),
       so Vpr and Vp+ sit at 0.1 to 0.4 V. A pMOS on Vp+ sees a V_SG of 0.8 to 1.1 V and draws
       0.17 uA even at 0.15/10 um, up to 17 uA at the sizes of Table I of "Center-Surround
       Dynamic Vision Sensor". Row 6 (static current) fails by 4x to 400x at every corner.
     - critical
     - The stage is turned over. An nMOS Minv on Vp+ with a diode-connected pMOS load to VDD
       drives an nMOS Msf2 and Mb2, and the inverter current becomes a ratio of the
       photoreceptor current.
     - The hand analysis: ``doc/analysis.md`` sections 5.1 (inverter current at every corner and
       at 0.1, 1 and 25 nA), 6 (every V_DS against 4 U_T at all five corners) and 7 (static
       current per branch). ``compare-inverter-tt``, ``compare-inverter-ff85``,
       ``compare-static-tt`` and ``compare-static-ff85`` in ``tests/analysis/test_compare.tcl``
       hold them against an operating point of ``analysis/decks/pixel_dc.cir.in``. The schematic
       static testbench at five corners comes with the pixel schematic.
     - ``make analysis``: ``doc/analysis.md`` sections 5.1, 6 and 7 give the inverter current,
       every V_DS above 4 U_T and the static current under 40 nA at every corner. ``bash
       .ci/run`` on a clean clone, 2026-12-21: the four comparisons within 1.5 %.
   * - R2
     - Mr's well tied to the floating node leaks where no netlist sees it.
     - At ff_85 and 1 nA the n-well to substrate junction of Mr's well (3 to 5 um^2, about
       0.85 V reverse) gives 30 to 50 fA in the PDK's diode model. The 1 Hz row allows about
       1 fA (C2 of about 10 fF at 0.1 V/s). Magic extracts no well diode, so row 4 passes while
       silicon leaks at tens of Hz.
     - critical
     - Mr's well is tied to its terminal on the amplifier-output side, still body to drain and
       in its own well. The floating node keeps only a p+ junction at near-zero bias, which the
       transistor model covers.
     - The hand analysis (``doc/analysis.md`` sections 5.2 and 5.3: every current into the
       floating node, gate current included) and ``compare-leak-ff85``, which holds the sum
       against an operating point of ``analysis/decks/leak_op.cir.in`` at ff_85. The leak testbench
       at five corners and the pixel layout's LVS come later. The PDK has no model of the
       n-well to substrate junction, so no simulation can show the fault this row prevents.
     - ``bash .ci/run`` on a clean clone, 2026-12-20: the sum into the node at ff_85 was 1.12 fA simulated against 1.22 fA
       in the hand analysis (ratio 0.92).
   * - R3
     - A single tile cancels its own signal.
     - In the threshold testbench with ``r_e`` and ``r_n`` open, Vs follows the tile's own Vp- (the
       uniform case). A 2x step moves the amplifier about 36 mV against a trip of about 120 mV,
       no event fires, and rows 1 to 4 are void.
     - major
     - Single-pixel testbenches hold ``r_e`` and ``r_n`` at the tile's quiescent Vs from a first
       operating point, which gives a uniform surround at the base photocurrent and no DC
       current in the network. The hand analysis adds the remaining surround error.
     - The hand analysis: the held network lets G / (G + 2/R) of the follower's drive reach Vs,
       and the testbench gain of ``doc/analysis.md`` section 5.6 counts it (section 14). Every
       single-pixel testbench (``benches/*.sch``) runs a first operating point, sets ``vhold`` to
       the pixel's own Vs and ties ``r_e`` and ``r_n`` to it through 1 Ohm before its transient.
       ``tests/analysis/test_pixel_figures.tcl`` holds the thresholds against the hand values.
     - ``make analysis``: ``doc/analysis.md`` section 14 gives the share of the drive that
       reaches Vs. ``signoff run signoff/csdvs.toml``, 2026-12-21, on the schematic: both
       thresholds inside 15 to 45 % at all five corners (README section 6), within 8 % of the
       hand value at tt_27 and ss_85.
   * - R4
     - A wildcard pending row hides a regression once one of its items is met.
     - ``csdvs:spec:*`` stays while the array rows fail. A later miss of ``static_current`` at
       ff_85 ends SIGNOFF OPEN with exit code 0, and CI stays green.
     - major
     - ``signoff/pending`` holds one row per specification row, cell, check and fault. A
       wildcard stands only for the gallery rows that the locked list allows.
     - ``signoff lock``, run inside ``signoff run signoff/bohprim.toml``, refuses any pending row
       that the locked list does not allow.
     - ``bash .ci/run`` on a clean clone, 2026-12-20: the lock passed 3 of 3, and the run
       ended SIGNOFF OPEN with one open row, ``bohprim:spec:run``.
   * - R5
     - A fault that names a row it cannot move tests nothing.
     - C_diff at 10:1 with ON at 28 % and OFF at 22 % moves OFF to 39 %, still inside 15 to
       45 %. A mis-sized ON sink leaves ``latency_off`` alone, or speeds one edge.
     - major
     - Each fault names the exact item that the hand analysis shows crossing a limit at some
       corner. C_diff 10:1 names ``threshold_on``. Each latency edge gets its own mirror patch,
       sized so the latency exceeds 50 us while the output still crosses before the testbench
       ends. Layout faults name ``csdvs_pixel``.
     - The hand analysis (``doc/analysis.md`` section 15: thresholds with C1 halved at every
       corner, latency with each comparator sink ten times off). The faults on the schematic,
       each failing its named row, come with the testbenches.
     - ``make analysis``: ``doc/analysis.md`` section 15 puts ``threshold_on`` past 45 % in
       every case with C1 halved, and ``latency_off`` past 50 us at every corner with ``i_off``
       / 10 while the output still crosses. The estimate for ``i_on`` x 10 is weak, so the ON
       fault waits for the latency testbench to show the corner at which it fails.
   * - R6
     - Floating-point rule checks misjudge values exactly at a rule.
     - ``-w 0.29`` is refused as not a multiple of 10 nm because fmod gives 0.00999. The
       difference 0.7 - 0.55 fails ``>= 0.15``, and int() snaps 0.58 to 0.575.
     - major
     - Every rule and parameter is held in integer nanometres. Sizes off a 10 nm step are now
       refused, because the PDK's generator grows a finger by half its W and half its L from a
       grid point and drew 0.135 um as 0.14 um.
     - ``tests/tcl/test_rules.tcl`` and ``tests/tcl/test_options.tcl`` try each limit exactly at
       its value and one grid step past it. ``tests/tcl/test_pair.tcl`` and
       ``tests/tcl/test_mirror.tcl`` run the procs for each MOS type, and
       ``tests/tcl/test_sizes.tcl`` tries the 10 nm step on L and W.
     - ``bash .ci/run`` on a clean clone, 2026-12-20: 202 Tcl tests passed, 0 failed, the
       cases at and past every limit and the 10 nm step among them.
   * - R7
     - CI overruns 60 min on 2 cores.
     - 210 threshold runs at 4.5 to 7 s, 10 array runs at 2.3 to 5.7 min, 6 or 7 faults at 3
       to 5.5 min each on one core and the DRC of three cells add up to 65 to 70 min.
     - minor
     - Fixed step limits (array maximum step 50 us, threshold ramps of at most 20 ms), faults
       on exact items, and tests that read ``spec/values.csv`` of the run instead of simulating
       again.
     - A timed 2-core run with its table in ``doc/budget.md``, after the pixel layout, the Monte
       Carlo and the array work.
     - Not built yet.
   * - R8
     - The space constant cannot be judged in the 5x5 array.
     - With 0.2 MOhm links and I_sf2 = 3 nA, L is 6.6 pixels. In a 5x5 array with open edges
       V(2)/V(0) is 0.845, an apparent L of 11.9 pixels and 80 % off with no fault. Doubling R
       only moves the ratio to 0.734.
     - major
     - L = 1/sqrt(RG) is compared on a DC 1-D chain of at least 41 tiles, with the design L
       (about 6 pixels) stated in the hand analysis. The 5x5 array serves row 5 only.
     - ``compare-space-constant`` in ``tests/analysis/test_compare.tcl``: a DC 1-D chain of 41
       nodes of the 2T follower and one rhigh link each (``analysis/decks/chain.cir.in``), L fitted
       over nodes 1 to 10, against the hand analysis. ``doc/analysis.md`` section 9 gives L over
       the resistor corners and half and twice ``i_sf2``. The chain of laid-out tiles comes with
       the array.
     - ``bash .ci/run`` on a clean clone, 2026-12-21: the simulated L within 4.5 % of the hand
       value (``compare-space-constant``, ratio 1.045).
   * - R9
     - Steps 5, 7 and 9 of the order of work do not fit one three-hour issue each.
     - Pixel layout, extraction, all rows and two faults need one local csdvs run (about
       47 min) and one CI run. These take two of the three hours before 10 to 20 DRC and LVS
       loops.
     - minor
     - The work is split into issues that each close one check: placement and DRC, LVS and
       extraction, corners and Monte Carlo, array layout, and array testbenches.
     - Each of those issues closing its own check in CI.
     - Not built yet.
   * - R10
     - ``vs_w`` and ``vs_s`` are one net drawn as two ports.
     - The tile holds only its east and north resistors, so both ports are its own Vs. A
       subcircuit cannot join two ports without an element, ideal elements fail LVS, and
       netgen reports shorted ports.
     - major
     - One port ``vs`` is labelled on the west and south edges. Every other net that crosses
       the tile is one port in the same way.
     - The schematic ``xschem/csdvs_pixel.sch`` has the one port ``vs`` and the ports ``vdd
       vss pd on off rst``, the bias lines and ``vs r_e r_n`` in that order, and
       ``netlist-pixel-ports`` in ``tests/analysis/test_pixel_netlist.tcl`` checks the order of
       the netlisted cell. The pixel layout's LVS and the array's LVS across abutted tiles come
       with the layout.
     - Schematic ports tested, 2026-12-21. The layout is not built yet.
   * - R11
     - The bandwidth formula leaves out kappa.
     - Mfb is driven at its gate while the loop holds ``pd``, so the loop sees
       kappa I_ph / U_T. Taking g_m = I_ph / U_T overstates the bandwidth by 1.3x to 1.45x, so a
       30 % comparison passes or fails on kappa alone. The OFF edge at 0.5 nA is twice as slow
       again.
     - major
     - g_m = kappa I_ph / U_T with kappa from a named operating point ("Pixel Design of
       Gain-Boosted Event-Based Vision Sensor to Control Event Noise and Latency at Low
       Illuminance", section II.2, equation 4).
     - ``compare-bandwidth-1n`` and ``compare-bandwidth-500p``: the hand bandwidth, with kappa of
       Mfb from the device table's operating point at its own source voltage, against an AC
       simulation of ``analysis/decks/photoreceptor_ac.cir.in`` at tt_27.
     - ``bash .ci/run`` on a clean clone, 2026-12-20: 428 kHz simulated against 379 kHz at 1 nA, 212 kHz against 198 kHz at
       0.5 nA (ratio 1.13 and 1.07).


3. Feasibility simulation
-------------------------

A rough pixel of the turned topology, with ideal bias currents and the MIM capacitors as plain
capacitors, was simulated with the IHP models as a first estimate of the rows at risk. Its
findings (P1 to P7) are answered in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 22 19 8

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - P1
     - Gate tunnelling through the lv oxide into the floating node breaks row 4.
     - At tt and 1 nA about 46 fA flows into the node, a drift of -1.17 V/s against a 73 mV
       trip, or about 16 Hz. The rate is about 5.4 Hz at ff_85. A 4x larger C2 or a 0.15/0.5 um
       Mdp still left 6 Hz.
     - critical
     - No thin-oxide gate sits on the floating node. Mdp, Mr and the reset dummy Mx are thick-oxide sg13_hv_pmos
       (0.5/0.5 um carries 0.6 nA at V_SG = 0.4 V and 7.6 nA at 0.5 V at tt), whose model gives
       no gate current. An lv gate of 0.5/0.5 um passes 150 fA at 27 C and 230 fA at 85 C at
       V_SG = 0.4 V.
     - The hand analysis (``doc/analysis.md`` section 5.3, every current into the node and the
       leak rate at each corner) and ``compare-leak-ff85``. The leak testbench at five corners comes
       with the pixel schematic.
     - ``make analysis``: ``doc/analysis.md`` section 5.3 gives every current into the node,
       femtoamperes at most with thick oxide against picoamperes for an lv gate of Mdp's size,
       the leak rate under 1 Hz at every corner for the estimated reset charge, and the
       pedestal at which the rate would reach 1 Hz.
   * - P2
     - Off-state leakage of lv nMOS breaks row 6 at ff_85.
     - The pixel draws 36 nA at tt, 41 nA at ff_0 and 79 nA at ff_85 against 40 nA. A 0.15 um
       wide off nMOS leaks 2 to 3 nA at ff_85, and an lv nMOS of 1/1 um passes 8.6 nA at
       V_GS = 0 at ff_85.
     - critical
     - A per-branch current budget at every corner in the hand analysis. Every device that must
       be off (Mr and the logic) and every bias sink is thick oxide. Thin-oxide nMOS carry bias
       current only.
     - The hand analysis (``doc/analysis.md`` sections 5.7 and 7: the off devices and their type,
       the per-branch budget at every corner) and ``compare-static-tt`` and
       ``compare-static-ff85``. The schematic static testbench at five corners comes later.
     - ``make analysis``: ``doc/analysis.md`` section 7 gives the static current under 40 nA at
       every corner, and section 5.7 the off currents, picoamperes for the thick-oxide devices
       against nanoamperes for the logic size in thin oxide. ``bash .ci/run`` on a clean clone,
       2026-12-21: ``compare-static-tt`` and ``compare-static-ff85`` within 1.5 %.
   * - P3
     - The thresholds leave 15 to 45 % at some corners and light levels.
     - ON is 34 to 41 % at ss, and 17.5 % falling to 13.6 % at 25 nA and ff_85. OFF gives no
       event at ff_85 with a 1.2 nA sink, because the reset level VDD - V_SG(Mdp) leaves little
       swing.
     - critical
     - The thresholds are centred in the hand analysis at every corner and at 1 and 25 nA. Each
       trip is a ratio of sink currents against ``i_dn`` on inputs that are units of Mdp, so U_T
       cancels. The OFF comparator has four units, so its sink carries four times the current
       for the same trip, and Mdp is sized so the OFF trip keeps 131 mV over 4 U_T at ff_85.
     - The hand analysis (``doc/analysis.md`` sections 5.5 and 8: trips from bias ratios,
       thresholds at every corner at 1 and 25 nA, the photodiode's dark current counted). The
       threshold testbench at five corners comes with the pixel schematic.
     - ``make analysis``: ``doc/analysis.md`` section 8 gives both thresholds inside 15 to 45 %
       at every corner at 1 and 25 nA, with their margins.
   * - P4
     - The photoreceptor has too little headroom.
     - ``pd`` sits at 0.22 V and Vpr at 0.34 V at tt. Vpr falls to 0.11 V at ff_85, which leaves
       no room for the cascode.
     - critical
     - The DC headroom table of R1 decides L and whether the cascode stays. Mn is made thick
       oxide, and the cascode is left out.
     - The hand analysis (``doc/analysis.md`` sections 4, 5.4 and 6) and the operating point of
       ``analysis/decks/pixel_dc.cir.in`` in ``compare-static-*``. The schematic operating point at
       five corners comes later.
     - ``make analysis``: ``doc/analysis.md`` sections 5.4 and 6 give the operating points with
       Mn in thick oxide and the window the cascode would have, and the cascode is left out.
   * - P5
     - Event-heavy testbenches do not converge.
     - "Timestep too small ... trouble with node vprb" stopped 30 to 50 % of event runs, with
       gear or trap and several tolerances. A purely combinational self-timed reset hung
       half-on for 140 to 220 us with about 15 uA through it.
     - critical
     - A latching event stage cleared by the reset, no node without capacitance, and one fixed
       set of simulator options that every testbench shares.
     - Every testbench run on the schematic at all five corners by ``signoff run
       signoff/csdvs.toml``, with the shared options of ``benches/options.inc``: gear, reltol
       1e-4, gmin 1e-15 S, chgtol 1e-16 C and trtol 1. A NOR latch failed 5 to 11 of 24
       logic-only runs with a NaN from the PDK's transistor models on the middle node of its
       series pMOS, and 0 of 24 with level-1 models. The event logic now has no series stack
       (ratioed latches, a clear pulled up by a bias current and squared by two inverters).
       With the default charge tolerance one long step carried an event through every gate and
       set the wrong latch, which chgtol and trtol prevent. C2 is turned so that the floating node
       is its bottom plate, away from the MIM model's 55 mOhm series resistor.
     - ``signoff run signoff/csdvs.toml``, 2026-12-21: 35 runs at the typical values and 200
       mismatch runs. One mismatch run (ss_0, sample 37) still stops 8 us after ``rst`` falls,
       while the refractory node recharges, with "Timestep too small" naming the area diode of
       the photodiode. In 800 short mismatch runs of that interval 3 stop, and none with a plain
       diode in place of the PDK's ``dantenna``. An open issue of the PDK, "SG13G2_IOPad ngspice
       transient trouble with diode instance", reports the same message from antenna diodes.
       Two further changes were run outside CI and not kept: breakpoints for 30 us after each
       release gave 0 of 2,600 short runs, but the full mismatch run then stopped at ss_0
       sample 39, 35 us after the self-timed reset of an OFF event. A weak keeper pMOS on the
       refractory node completed all 200 mismatch runs, but the rearm testbench at tt_27 then set
       both latches in one 0.2 us step (an OFF event at -28.4 %). The two spread rows stay open.

       The cause of the stop was traced in ngspice on that sample, 2026-12-21. The photodiode
       only names it. At the stop the diode is reverse biased at 0.564 V and passes 22.4 pA on
       the breakdown branch of ngspice's diode (its soft breakdown, nbv 48.9, puts the
       effective breakdown near 22.8 V, so every reverse bias uses that branch), and its
       diffusion charge is 0.2 % of its depletion charge. The refractory node ``rn`` ramps at
       64.7 mV/us after ``rst`` falls and the whole trip of its inverter falls inside the next
       5 us step, the testbench's maximum. Newton's method fails in that step with the logic
       nodes at tens of volts and the OFF latch set inside an iterate. ngspice retries from
       the failed iterate, the solution diverges (pd at -4298 V), and the PSP model of Msf1
       takes the square root of a negative number. The diode's voltage limiter flags the jump
       of pd last, so ngspice names it. Mismatch sets where the last good point lands against
       the trip (the ramp is 38 to 65 mV/us and the trip 0.598 to 0.648 V over samples 33 to
       41), and sample 37 has the steepest ramp with the whole trip in one step.

       Three further attempts were run outside CI and not kept.

       1. A one-unit MIM capacitor from an inverted ``rst`` onto ``rn``, with Mrefr six times
          stronger, ended the forced reset on the edge of ``rst``, and 500 short release runs
          had no failed step. The reset switch then opened in nanoseconds, so the pedestal at
          ff_85 rose from 2.7 to 6.0 mV and the leak rate from 0.26 to 0.57 Hz.
       2. ``rst`` holding ``rstb`` low through its own nMOS, with a 0.3/16 um pull-up of
          ``rstb``, completed all 200 mismatch runs, but the typical ON ramp at tt_27 and 25 nA
          stopped at its event ("Timestep too small", node vpp), and sample 26 at tt_27 set the
          OFF latch at its first ON event (70.2 %, an ON spread of 6.79 % at tt_27).
       3. Two nMOS blanking the event requests while ``rnb`` is high passed those two cases,
          but the rearm testbench at ss_0 logged an OFF event at -28.7 %, the latency
          testbench at ff_0 gave no ON event and the static testbench at ss_0 did not finish.

       A second draw of samples (``--seed 2``) on the design as it stands completes 200 of 200
       runs, but sets the wrong latch at some events without any message: an ON outlier of
       68.1 % at ss_0 (ON spread 6.70 %) and an OFF outlier of 42.7 % at ff_0 (OFF spread
       3.44 %). Each event is a cascade of comparator, latch, ``rn``, ``rstb`` and reset switch
       that ngspice solves inside one step, which is the weakness left open. The spread rows
       stay pending with 199 of 200 runs at the fixed seeds.
   * - P6
     - The capacitors take too much area and the loop gain is low.
     - C1 of 804 fF, Ch of 1850 fF and C2 of 40.8 fF took about 42 x 42 um of MIM. The
       amplifier gain was about 11 where 20 was meant, with the floating node at about 66 C2.
     - major
     - The capacitors are counts of one MIM unit. The hand analysis states the open-loop gain
       the amplifier needs and sets the thresholds with the real closed-loop gain. C2 is three
       units rather than one, because the reset's residual charge over C2 sets the leak rate.
     - The hand analysis (``doc/analysis.md`` section 5.6: units, area, open-loop gain needed and
       available, C2 against area and leak rate), the threshold testbench, and the stretch rows
       ``pixel_width`` and ``pixel_height`` after the pixel layout.
     - ``make analysis``: ``doc/analysis.md`` section 5.6 gives the units, the MIM area and the
       open-loop gain of the single stage against the gain needed for 90 % of C1 / C2. C2 of
       three units is chosen for row 4.
       ``signoff run signoff/bohprim.toml``, 2026-12-20: the array ``gal_capcc_3`` of those units
       (``bohprim::capcc``) is clean in DRC, LVS and extraction, and the 20:1 array meets the row
       ``capcc_ratio`` with its wiring extracted.
   * - P7
     - Latency, a quiet uniform array and a small threshold spread worked in the rough pixel.
     - Latency was 15.9 us ON and 34.5 us OFF at 1 nA and tt (17.1 and 36.1 us at 100 pA). A
       uniform 5x5 sine gave no event in any of the 25 pixels at tt, ff_85 and ss_0, and a
       centre-only sine gave 4 ON events in 16 ms. The threshold spread over 4 mismatch seeds
       was about 4 % ON and 1.2 % OFF, and an rhigh of 0.5 x 43.1 um gave 140 kOhm.
     - none
     - No fix is needed. The turned inverter and the 2T follower are kept.
     - The latency testbench, the spread rows ``threshold_on_sigma`` and ``threshold_off_sigma``
       of the threshold testbench over mismatch, and the array testbenches at all five corners.
       The rhigh link is the rows ``rhigh_*`` of ``signoff/bohprim.toml``.
     - ``signoff run signoff/bohprim.toml``, 2026-12-20: the rhigh link of the pixel,
       ``gal_rhigh_2`` (two 0.5 x 34.14 um segments), extracts to 221.7 kOhm at tt_27 and 145.4 to
       294.6 kOhm over the corners, within 0.04 % of sheet times squares.
       ``signoff run signoff/csdvs.toml``, 2026-12-21, on the schematic: both latency rows met
       at every corner, the stretch rows at 100 pA and the threshold spread as README section 6
       gives them. No OFF event comes at 100 pA at ff_85 and ss_85, where the dark current of
       ``doc/analysis.md`` section 5.8 exceeds the photocurrent. The array testbenches are not
       built yet.


4. Second review
----------------

The section "Cases from a second review of the plan" of "Design review of the architecture" holds
one finding, answered below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 22 19 8

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - S1
     - A pixel whose self-timed reset fails passes every row.
     - Every single-pixel testbench forces a reset through ``rst`` before it measures. With ON at
       +28 % and OFF at -27 %, a pixel that never resets after an OFF event still gives one OFF
       pulse per cycle of the centre-only sine (row 5 met) and nothing on the uniform one. A
       reset too short to settle the amplifier is never seen.
     - critical
     - The rows ``rearm_on``, ``rearm_off``, ``rearm_on_events`` and ``rearm_off_events`` are in
       the locked specification (``signoff/csdvs.limits.toml``). Their testbench asserts ``rst``
       only at its start, ramps the photocurrent 4x up and back down at 1 nA, and requires
       every event within 15 to 45 % of the photocurrent at the previous self-timed reset and
       at least 3 events each way, at all five corners.
     - The rearm testbench (``benches/rearm.sch``, ``benches/rearm.ctl``): ``rst`` only until
       50 us, a ramp from 1 to 4 nA over 20 ms and back, each event against the photocurrent at
       the previous event. ``tests/analysis/test_benches.tcl`` runs its measurement on a
       stand-in whose events stand at chosen times, with each expected figure worked out in the
       test's comment, the one-event case among them (ON at 6.4 nA after a reset at 5 nA, OFF at
       4.7 nA, counts of 1, failing).
     - ``signoff run signoff/csdvs.toml``, 2026-12-21, on the schematic: every event inside 15
       to 45 % and at least 3 events each way at every corner (README section 6). The 3 OFF
       events at ff_85 and ss_85 meet the row with none to spare.


5. Random draw of primitive sizes
---------------------------------

Pair and mirror cells were drawn at random sizes inside the range that the project README then
called clean (every MOS type, W from 0.45 um, L from the type's minimum, 0 to 2
dummies, every pattern kind) and judged by ``signoff run --only drc,lvs``. Of 44 cells, 43 were
clean in DRC and 44 in LVS. The two defects found are answered in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 22 19 8

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - D1
     - With ``-dummies 2``, every L of 0.2 um and below breaks M1.b.
     - The one cell that failed DRC belongs to this family, on pair and mirror alike, in lv nMOS
       and lv pMOS. With ``-dummies 1`` at L 0.15 um and ``-dummies 2`` at L 0.25 um the cells
       are clean.
     - critical
     - Fixed in the layout. The poly-contact pads of the dummy islands carry Via1 and are wider
       than the gate, and one Metal1 bar now joins each row of pads. No option was narrowed.
     - The size cells signed off in ``signoff/bohprim.toml``. These are every MOS type at its
       minimum L and at its minimum W with ``-dummies`` 0, 1 and 2, and the five cells of the
       draw.
     - ``signoff run signoff/bohprim.toml`` in ``bash .ci/run`` on a clean clone, 2026-12-20:
       DRC, LVS and extraction passed for 48 of 48 cells, the 41 size cells among them.
   * - D2
     - An xschem schematic that instantiates a written symbol netlists it as an empty
       ``.subckt``.
     - The symbol is of type subcircuit and names no netlist, so xschem looks for a schematic of
       that name and finds none.
     - major
     - The symbol carries its stub inline as xschem's ``spice_sym_def`` attribute.
     - ``tests/tcl/test_symbol_netlist.tcl`` netlists a schematic in ``tests/cases`` that
       instantiates every gallery symbol, with the PDK's xschemrc. It also netlists a planted
       copy of a symbol without the attribute, which the check must report.
     - ``bash .ci/run`` on a clean clone, 2026-12-20: the 12 tests of
       ``test_symbol_netlist.tcl`` passed. Run once outside CI with the old symbol writer, the
       gallery case reported all seven cells as empty subcircuits.


6. Random draw of primitives
----------------------------

All six primitives were drawn at random sizes (100 calls of two fixed seeds) and judged by
``signoff run --only drc,lvs,pex``. Three families of accepted parameters gave cells that were
not clean, and the capcc section of the README stated a minimum ``-size`` that a third capacitor
does not meet. The findings are answered in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 22 19 8

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - D3
     - An ntap ring around a pMOS cell at a ``-space`` under 2.04 um fails NW.b1.
     - ``mirror -type sg13_lv_pmos -ratio {2 4} -w 1.1 -l 0.13 -dummies 1`` in an ntap ring at
       ``-space 0.86``, which was accepted. The ring's n-well and the cell's n-well are
       different nets, so 1.8 um of p-well must lie between them, and the ring's well reaches
       NW_e past its tap. Every such cell drawn failed (3 of 3).
     - critical
     - Fixed in the option check. Around a cell that holds an n-well, an ntap ring keeps
       NW_e + NW_b1 (2.04 um), derived from the PDK's rule values, and that is also its
       default. A cell without an n-well keeps NW_e + max(NW_d, NW_f, NW_b) as before.
     - ``tests/tcl/test_guardring.tcl``: 2.04 um drawn and 2.035 um refused naming
       ``NW_e + NW_b1`` for lv and hv pMOS, the default with and without a well, the drawn call
       refused at 0.86 um. Size cells ``size_ring_ntap_lv_pmos`` (the drawn call at 2.04 um)
       and ``size_ring_ntap_hv_pmos`` in ``signoff/bohprim.toml``.
     - ``signoff run signoff/bohprim.toml`` in ``bash .ci/run`` on a clean clone, 2026-12-21:
       DRC, LVS and extraction passed for 72 of 72 cells.
   * - D4
     - A ptap ring around any nMOS cell fails LVS.
     - ``pair -type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid ABBA -dummies 1`` in a ptap
       ring. The nMOS body and the ring are both the substrate, but the views gave them two
       ports, B and SUB, which LVS found shorted (6 of 6).
     - critical
     - Fixed in the views. A ptap ring around a cell whose substrate is already a port (an
       nMOS body or a dantenna anode, read from the cell's stub) joins that port and adds
       none. ``-net`` may name that port, and any other name is refused with the reason.
     - ``tests/tcl/test_guardring.tcl``: the drawn call, an hv nMOS pair with two dummies and
       an nMOS mirror keep one body net in symbol, stub and layout, ``-net B`` is drawn,
       ``-net VSS`` is refused, an ntap ring keeps its own net, and the stub reader is tested
       on bodies and anodes. A ring around the photodiode, which Magic saves in lambda units,
       joins its anode ``SUB``, and the label reader is tested at lambda and half-lambda units
       and refuses a finer or garbled scale. Size cells ``size_ring_ptap_lv_nmos`` (the drawn
       call), ``size_ring_ptap_hv_nmos``, ``size_ring_ptap_mirror`` and
       ``size_ring_ptap_photodiode``.
     - The run of D3: clean.
   * - D5
     - A 2-D pair whose pattern rows break their diffusion a different number of times, with
       ``-dummies`` 1 or more, fails M2.b and sometimes V1.b.
     - ``pair -type sg13_hv_nmos -w 7.87 -l 0.89 -fingers 8 -centroid BAABBAAA/BABABBBA
       -dummies 1``. The rows came out at different widths, so a dummy's Metal2 column at a
       shared tap stood 0.05 um from the next row's (6 of 21).
     - critical
     - Fixed in the layout. Every row's devices are centred on the widest row's, and the end
       dummies of all rows stand in one line, so the dummy columns at a shared tap coincide.
       Centring also keeps one common centroid for rows of unequal width.
     - ``tests/tcl/test_pair.tcl``: both drawn calls, and every MOS type with 1 and 2 dummies
       with the wider row on top and below, have one right-dummy place and centred rows. Size
       cells ``size_rows_hv_nmos``, ``size_rows_hv_pmos`` (the drawn calls) and
       ``size_rows_*_d1``, ``size_rows_*_d2`` for every type.
     - The run of D3: clean.
   * - (gap)
     - The README gave 2.16 um as the minimum ``-size`` of capcc where a column changes net.
     - ``capcc -ratio {23 27 17} -rows 2``: the third capacitor, reached through TopVia2 from
       the middle of a one-unit partial column, is trimmed at both ends and needs 2.94 um
       (2.93 um refused, 2.94 um clean).
     - minor
     - The README now derives both minimums as the code does (TM1_a for the first two
       capacitors, TV2_a + 2 TV2_c for the third). The code's refusal was right.
     - Size cell ``size_capcc_third`` at 2.94 um, and a Tcl test of 2.93 um refused.
     - The run of D3: clean.


7. Review of the layout plan and audit of the hand analysis
-----------------------------------------------------------

The sections "Review of the layout plan" (T1 to T5) and "Audit of the hand analysis" (A1 to A4)
of "Design review of the architecture" are answered below. A row whose cover is the tile layout
names that work as its cover, because the pixel has no layout yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 22 19 8

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - T1
     - The array's rows are never joined.
     - With supplies, the seven bias lines and ``rst`` on west-east tracks only, a 5x5 of
       abutted tiles makes five row nets of each, so array LVS fails and rows 2 to 5 get no
       bias. ``pd`` is not labelled in the array, so no testbench can drive the extracted
       array.
     - critical
     - Tracks run edge to edge both ways and are labelled on all four edges of the tile. The
       shared nets and every tile's ``pd``, ``on`` and ``off`` are labelled in the array's top
       cell.
     - The tile layout: DRC of the tile and of a 2x2 of abutted tiles, then LVS of the 5x5
       array.
     - Not built yet (``todo:cell:csdvs_pixel``, ``todo:cell:csdvs_array5x5``).
   * - T2
     - Switching wires couple into the floating node through the shared Metal5 bottom plate.
     - A 20 um Metal3 run of the reset gate net under the fl plate couples about 1.08 fF and
       leaves about 1.08 fC on fl at each reset. That is 50 mV at vout, an ON threshold of 11
       to 20 % at the smallest trip (row 1 fails), and the reset junctions forward-biased to
       4.7 fA at ff_85, 1.1 to 1.4 Hz (row 4 fails).
     - critical
     - A vss Metal4 shield under the whole fl plate, with its 60 to 70 fF on fl counted in the
       loop gain.
     - The tile layout: the threshold and leak rows on the extracted pixel.
     - Not built yet (``todo:cell:csdvs_pixel``).
   * - T3
     - The ON mirror fault as first planned cannot fail ``latency_on``.
     - An L typed 10x on the ON sink divides it by 10 and moves the ON trip 79 to 95 mV toward
       the reset level, so the ON edge comes sooner. A second case was found while building
       the fault. The bias cell's masters took their sizes from the pixel devices they mirror,
       so a size typed wrong in ``analysis/sizes.tcl`` moved master and sink together and the
       mirror ratio stayed 1. With the ON sink typed 10 um wide in that form, ``latency_on``
       was 7.4 to 12.2 us over the corners, against 6.3 to 10.9 us without it.
     - major
     - The ON fault grows the sink (a W typed 10x) and the OFF fault shrinks it (an L typed
       10x). The bias masters now have their own entries in ``analysis/sizes.tcl``, each the
       size of the devices it mirrors, which ``netlist-bias-masters`` in
       ``tests/analysis/test_pixel_netlist.tcl`` checks.
     - The faults ``cmp_mirror_on`` and ``cmp_mirror_off`` of ``signoff/csdvs.toml``
       (``tests/faults/cmp_mirror_on.patch``, ``tests/faults/cmp_mirror_off.patch``), shown on
       the latency testbench at the five corners before entry.
     - ``signoff run signoff/csdvs.toml --only faults``, 2026-12-21: both caught. Under
       ``cmp_mirror_on`` no ON event came at any corner, so ``latency_on`` has no figure in 5 of
       5 runs. Under ``cmp_mirror_off``, ``latency_off`` was 35.7, 30.2, 61.8, 34.2 and 67.6 us
       at tt_27, ff_0, ff_85, ss_0 and ss_85, over 50 us at the two hot corners.
   * - T4
     - The 40 x 40 um tile cannot hold 40 capacitor units of 3.8 um with a dummy ring.
     - 56 sites fit in 40 um on the 5.44 x 4.40 um pitch with the Mim_c enclosure. A ring leaves
       30 inside against the 40 needed, and the smallest ringed array is 37.6 x 44.6 um.
     - minor
     - The tile's area is judged on the drawn tile (at most 1,700 um2), and end dummies alone
       give 37.6 x 35.8 um.
     - The tile layout: the capacitor unit and the stretch rows ``pixel_width`` and
       ``pixel_height``.
     - Not built yet (``todo:cell:csdvs_pixel``).
   * - T5
     - The CI budget closes only at simulation speeds that nothing provides.
     - 26 of the 30 minutes on two cores were the csdvs run, mostly 200 mismatch runs of the
       threshold testbench at 13 to 20 s each. Extracted runs, the array and the build would
       take 52.7 of the 60 minutes and leave 7 for six faults.
     - minor
     - Each threshold ramp is its own transient, which its first event stops (``benches/
       threshold_ramps.inc``), and the rearm testbench ends 100 us after its ramp. The measured
       budget and the projected lines are in ``doc/budget.md``.
     - ``tests/analysis/test_benches.tcl``: events placed on both ramps, events at 1 and 2 %
       that stop their ramps at once, pulses before the ramps, and no event (no figure). The
       threshold testbench timed at tt_27 on one core before and after.
     - ``bash .ci/run`` on a clean clone under two pinned cores, 2026-12-21 (``doc/budget.md``):
       one threshold run at tt_27 took 5.4 to 5.6 s on one core against 15.8 to 16.8 s before,
       every threshold moved by 0.09 contrast points or less, and the whole run took 18.2
       minutes against 29.3.
   * - A1
     - The floating node's junctions are forward-biased between resets.
     - Mr and Mx put p+ on fl with their well on vout. With vout 129 mV below fl at ff_85, Mr
       passes 63 fA and Mx 84 fA out of fl, a restoring slope of 7.1 V/s on C2, so slow light
       changes lose their ON events.
     - critical
     - Not mended in the pixel yet, so the slow ON row stays in ``signoff/pending``. The mend
       that reached the rows is kept out because the testbenches do not converge on it at the
       shared options and its well offset spreads the leak rate (attempts 2 and 3 below).
       Section 5.2 of ``doc/analysis.md`` now states what the junctions do between resets.
     - The testbench ``threshold_slow`` (``benches/threshold_slow.sch``, one e-fold per 100 ms,
       each ramp ending at its event) for the rows ``threshold_on_slow`` and
       ``threshold_off_slow`` at tt_27, ff_85 and ss_85, with ``tests/analysis/test_benches.tcl``
       on the stand-in (30 and 25 % met, 45.5 and 14.5 % failing).
     - ``signoff run signoff/csdvs.toml``, 2026-12-21, on the schematic: ON 28.4 % at tt_27, no
       ON event at ff_85 on the 70 ms ramp, 62.9 % at ss_85 (``threshold_on_slow`` missed), and
       OFF 24.0 to 37.5 % (``threshold_off_slow`` met). The review's own copy with the well on
       VDD fired on the junctions' leakage (11.2 % at 300 ms per e-fold). Attempts run outside
       CI on decks of 100 ms per e-fold that end at the event, none kept:

       1. One reset switch with the wells of Mr and Mx held at the reset level by a series
          replica of Mdp and Mdn carrying i_dn / 4. ON and OFF were 27.7 and 23.5 % at tt_27
          and 32.5 and 28.9 % at ss_85, but at ff_85 no OFF event came (31.6 % ON): an output
          above the well forward-biases the switch's source on the output side, and its channel
          passes 313 fA into fl at the OFF trip against about 100 fA of signal.
       2. The switch split in two in series in that well, with a device tying the middle node
          to the well between resets. Both slow rows were met: ON 27.3, 29.0 and 31.9 % and OFF
          23.7, 28.9 and 28.9 % at tt_27, ff_85 and ss_85, with the junctions on fl within
          0.9 mV of zero bias at any swing. On the project's testbenches 4 of 35 typical runs
          stopped with "Timestep too small" (threshold and rearm at tt_27, rearm at ff_0), the
          rearm run at ss_85 logged a false OFF event at -30.7 %, and the static current rose
          to 32.9 nA at ff_85. The Pelgrom spread of the well against fl is 5.6 mV, which at
          3 sigma puts the leak rate at ff_85 at 1.8 to 2.8 Hz, so row 4 would hold for the
          typical pixel only.
       3. The same circuit with abstol lowered to 1 fA completed all 35 typical runs and met
          every single-pixel row (leak rate up to 0.51 Hz at ff_0), but the set took 65 CPU
          minutes against 7 to 8, the leak testbench alone 36, which the budget of
          ``doc/budget.md`` cannot carry with 200 mismatch runs. The same option on the design
          as it stands moved the ON threshold at tt_27 to 61.7 %, so it is no fix by itself.
   * - A2
     - The leak comparison passes on a loose tolerance.
     - The schematic gave 0.258 Hz at ff_85 against 0.428 Hz from the hand analysis (ratio 0.60), inside the
       test's 40 % by 0.3 %. The currents agree, but the estimate of the residual reset charge
       (66 aC) does not.
     - major
     - The residual charge is measured at each corner by ``make devices`` (deck
       ``analysis/decks/reset.cir.in``: the pixel's own reset logic, ammeters on every terminal
       of Mr and Mx on fl, the charge integrated for 100 us) and replaces the estimate. The hand
       pedestal counts the amplifier's finite gain, and the hand leak rate is read over the
       same windows as ``benches/leak.ctl``. The comparison is held at 30 %.
     - ``tests/analysis/test_pixel_figures.tcl`` (tolerance edges at 0.699 and 0.701, 1.299 and
       1.301, and the old 0.428 Hz failing at 30 %), ``tests/analysis/test_reset.tcl`` (each part
       of the charge against a C_ox W L (V_GS - V_T) estimate with overlaps, and the pedestal of
       the run against the charge over the floating node, within 10 %).
     - ``make devices`` and ``tclsh tests/analysis/all.tcl``, 2026-12-21: -60.3 to -80.5 aC over
       the corners, and a hand leak rate at ff_85 of 0.274 Hz against 0.258 Hz (ratio 0.94).
       The tt_27 ratio is 0.717, close to its bound, because the simulated drift there (3 uV) is
       below what the leak testbench's tolerances resolve.
   * - A3
     - Off current per square does not carry across lv nMOS sizes.
     - At tt_27 a 1/1 device passes 0.20 nA and a 1/2 device 0.18 nA, not half. Section 5.7's
       thin-oxide logic figure (7.64 nA at ff_85) is 1.9 times the 4.05 nA simulated at 0.3/0.5.
     - major
     - Every device of the device table is measured off at its own W and L with VDD across it,
       and a thin-oxide nMOS at the logic size is measured for section 5.7. The decision for
       thick-oxide logic stands.
     - ``tests/analysis/test_compare.tcl``: six ``compare-off-ff85-*`` cases against a second
       deck, ``analysis/decks/off_dc.cir.in``, within 0.1 %.
     - ``make devices``, 2026-12-21: a thin-oxide nMOS at the logic size passes 5.33 nA at ff_85
       (7.64 nA per square before). The static current at ff_85 moves from 29.81 to 29.83 nA by
       hand.
   * - A4
     - The ff_85 ON margin rests on the PDK diode's dark current.
     - A bare C1 / C2 threshold gives 23.2 % at ff_85 against the analysis's 32.8 %. The
       difference is the closed-loop factor of 0.91 and 209 pA of dark current from the
       dantenna model's corner term (+21 %).
     - none
     - No change. ``doc/analysis.md`` section 5.8 states the dependency with the dark current
       at each corner.
     - The threshold comparisons of ``tests/analysis/test_pixel_figures.tcl``, whose hand
       figures count the dark current, within 8 % at every corner.
     - ``tclsh tests/analysis/all.tcl``, 2026-12-21: every threshold comparison passes.


8. Findings in the documents
----------------------------

One finding in the project's own documents is answered below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 22 19 8

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - G1
     - The README called the gallery's pair and mirror the pixel's comparator cells.
     - ``pair_offset_sigma`` read as the pixel's comparator matching.
     - major
     - The README's opening, its section 1 and the row's text name them the example's cells.
     - none
     - none
