Design review
=============

The plan of kerfclk was reviewed before any circuit work by reviewers who had only the specification
and the plan. They worked concrete cases by hand and ran no circuit simulation. A second reading of
the plan and the specification added five cases (12 to 16), also found without simulation. Case 17
came from reading the first loop on transistors and the logs of its sign-off run. The table keeps
each failing case, the fix now in the design, and the test or run that covers it. A row marked
pending names a test or run that is not built yet, and its case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical cold start counts tap_h over 64 clk62 cycles, so one count is 125 MHz against 80 MHz
       bands. With 8.0 GHz near a band edge the search ends one or two codes off and the helper rails vt.
     - high
     - The band search counts fb in its own Gray counter (31 MHz a count), decides each step against
       8.0 GHz and keeps the nearer of the last two codes. A helper that does not lock tries the
       neighbouring band, then raises band_err.
     - Logic bench case 2 (boundary), with case 1 (cold) for the band nearest 8.0 GHz, and the model
       bench's cold start (cold_start) at every corner.
   * - 2
     - 250 MHz/V over a 0.6 V window spans 150 MHz against 80 MHz steps, so adjacent bands overlap by
       0.88 code at typical and 0.53 at slow.
     - high
     - K_v near 400 MHz/V at mid-window and at least 330 MHz/V across the window at slow, with K_pd cut
       to about 0.375 uA/rad so the crossover stays.
     - vco bench (vco_band_overlap, vco_low_end, vco_high_end) at both temperature ends of every corner.
   * - 3
     - With the sampling delay, 0.7 of the nominal loop gain gives 2.84 MHz and 1.4 gives 6.2 MHz, and
       amplitude times K_v alone spans 0.68 to 1.38.
     - high
     - Hold the loop-gain product to 0.8 to 1.25 through the nearer-band search (K_v), amplitude control
       (gm A), rppd degeneration (gm R) and the hold time (tau).
     - Pending: bandwidth_min, bandwidth_max and peaking read the model bench, which does not print
       them yet. The loopgain bench computes them at every corner, at the lock point and the
       neighbouring bands' lock points, where bandwidth_max misses at every corner, bandwidth_min at
       typ and peaking at typ and slow (vco-kv-spread, sspd-gain).
   * - 4
     - From a quarter-cycle error, ten reference cycles move the VCO by 0.06 to 0.12 cycle, so the
       harmonic reads 31.988 to 31.994, and a fitted vt adds 0.005 for each 1.25 MHz of fit error.
     - high
     - The ten-cycle run trims vt with the sampler's pump off to within 0.5 MHz of 8.0 GHz and starts
       from about 4 ps of phase error set by the reference source's delay.
     - loop bench (lock_typ rows) at typ. Pending: the lock rows at slow and fast.
   * - 5
     - A 5 fF hold load switched onto the 0.99 pF tank only while tracking gives square FM of 10 MHz at
       250 MHz, -38 dBc at the output.
     - high
     - A matched dummy sampler on each tank node, clocked in antiphase, so the tank always carries one
       hold capacitor.
     - Pending: sspd bench (reference_spur) at every corner. The dummy sampler is in the sspd cell.
   * - 6
     - The reference circuit's wide range is the union over four tuning voltages, and one setting locks
       about 3.8 % at 2.4 V. At 1.14 V the buffer gives about 0.23 V of injection.
     - medium
     - ILFD codes about 1.5 % apart, so each code needs 2.75 % either side, and the injection comes from
       its own vco_buf instance.
     - Pending: ilfd bench at every corner, printing each code's edges.
   * - 7
     - With the PMOS tail at vdd the tank sits at the NMOS pair's V_GS, so an NMOS-pair buffer on it
       leaves its tail in triode at 1.14 V.
     - medium
     - cap_cmim coupling into vco_buf, cml_buf and cml_div2, with their gates biased from vcm near
       vdd - 0.4 V.
     - Cells built with coupled inputs. Pending: the swing each stage delivers at slow, printed by the
       vco and ilfd benches.
   * - 8
     - At 20 MHz the error transfer is 1.08 to 1.15 and the reference path reaches the output through
       abs(H) of 0.06 to 0.17. The coherent sum is -41 dBc, and -39 dBc once K_v rises.
     - medium
     - supply_dbc uses abs(1 - H) for pushing inside the loop and abs(H) for the reference path, with
       sub-budgets for every block.
     - Pending: model bench (supply_sideband) at every corner, printing each block's share.
   * - 9
     - A loop that has fallen out with vt at a rail and the VCO 10 MHz off reads 255 or 256 over 256
       cycles and keeps lock high.
     - medium
     - The helper's pump has a dead zone of a quarter reference period and a sticky slip flag. Lock
       needs no slip over a 256-cycle window and both taps within one count.
     - Logic bench case 6 (rail). The slip flag is in the pfd_cp cell.
   * - 10
     - refin stops, clk62 stops, and lock stays high with the registers frozen while the VCO drifts.
     - medium
     - A watchdog in the tap_h domain drops lock and raises lol after 8 tap_h cycles without a clk62
       toggle.
     - Logic bench case 7 (refstop).
   * - 11
     - -99 dBc/Hz at 1 MHz and a figure of merit of 181 dBc/Hz disagree at 2.4 mW.
     - low
     - The budget states -99 dBc/Hz, the conservative figure.
     - Pending: the jitter estimate's phase noise by source.
   * - 12
     - Injection too weak for any ILFD code to lock. Codes free-running at -1.4, +0.1 and +1.6 % read
       63, 64 and 65 against 64 on tap_h, so all three pass and the +0.1 % code is chosen. Over 256
       cycles it reads 256 or 257, lock goes high, and the ADC clock is 4 MHz off.
     - high
     - After centring, a neighbouring code is also counted over 256 cycles and cal_err is raised unless
       both read within one count. While locked, tap_o minus tap_h is accumulated across windows and a
       drift beyond two counts is flagged.
     - Logic bench case 8 (weak).
   * - 13
     - The helper stops as soon as fb enters its dead zone. A lock 20 ps inside the edge at -40 C is
       broken when a 2 % change of the zone's 1 ns delay moves the edge past fb as the chip warms, so
       slip sets and lol restarts the band search with the right harmonic held.
     - medium
     - Acquire with the T_ref/4 zone, then widen it to 3 T_ref/8 once tap_h is within one count, before
       slip is tested. Budget the drift of fb and of the zone delay below the difference at all corners.
     - pfd_cp's wide input (3 T_ref/8), and logic bench case 9 (drift), which moves fb across the narrow
       edge with lock held.
   * - 14
     - With sen miswired, a VCO that starts 4 ps late and 0.4 MHz high leaves 2 ps after ten cycles,
       which the working model also leaves, so correction, harmonic and agreement pass with no loop.
     - high
     - The ten-cycle run goes from the same trimmed state with +4 ps and -4 ps of reference delay, and
       the half-difference of the two error sequences is the phase-step response, so frequency drift
       cancels. Correction and agreement come from that response.
     - loop bench (lock_correction, and model_agreement, the model's step response against it), and
       fault-circuit-model, which takes sen from hen in the top level (loopgain bench, detector_gain).
   * - 15
     - The settling run with a behavioural detector, pump and filter never runs the transistor sampler,
       pump and filter in closed loop for longer than 40 ns, so a pump that drifts out of range as vc
       moves still settles.
     - high
     - The settling run keeps bias, refbuf, sspd and lpf as transistors around a Verilog-A oscillator
       with an 8 GHz carrier fitted at the corner. The disabled pfd_cp is still left out of it, because
       its reset delay chain quadruples the run time.
     - loop bench (lock_settled) at every corner. Pending: pfd_cp in the settling run.
   * - 16
     - At slow the nearer band can leave only 14 MHz (42 mV of vt) of margin, while the tank's common
       mode, which biases the varactor, moves 80 to 165 mV from -40 to 125 C. A part started cold and
       taken hot leaves the window.
     - medium
     - Add the temperature drift to each band's required span and use a 128-cycle window for the
       deciding search counts. The loopgain bench keeps the band found at one temperature end and
       measures at the other.
     - loopgain bench, which evaluates the band found at each temperature end at the other, and the
       logic's 128-cycle counts of the last two codes (logic bench case 1). Pending: the band's span
       with the drift added (review-band-temperature).
   * - 17
     - In the sign-off run at typ both ten-cycle runs read harmonic 31.92 and correction -1, with start
       errors of -40 and -48 ps against a null at -22 ps, while the oscillator held 8.000 GHz within
       2 MHz. refbuf started each run from its operating point, and its self-biased input walked the
       ck edges by about 100 ps over the window.
     - high
     - The loop bench runs the reference path alone until it settles, starts refbuf's coupling node in
       every later deck at the settled level for the source's phase, and checks the ck period over
       each lock window against the source's within 0.1 ps before it counts.
     - loop bench (lock_typ rows, and the reference run's and each lock run's period check) at typ.

Review of the first loop
------------------------

The first loop on transistors was read as netlists, notes and waveforms, with short single-cell runs
at the corners and the logs of a clean-clone sign-off run (R1 to R13). A reading of the plan as
changed by those repairs added C1 to C5. Figures in this table come from the block benches and the
loop bench on schematics; the sign-off run that holds each row is named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The oscillator does not start at ss, 1.14 V, -40 C: the NMOS V_GS and PMOS V_SG sit in series
       under the PMOS tail (vtail 1.118 V, 0.37 mA instead of 2 mA).
     - PMOS gates coupled to the opposite tank nodes and biased from vpg, a replica level from the bias
       cell; 40 um PMOS pair and a longer, cascoded tail.
     - vco bench (vco_low_end, vco_high_end, vco_band_overlap) at both temperature ends of every corner,
       where vt starts at 0.3 V; every band starts.
   * - R2
     - Varactor gates biased from vtail: -323 MHz/V of supply pushing at typ.
     - Varactor gates at vvar, a vss-referenced level filtered at 0.8 MHz (10 kohm, 20 pF). Pushing is
       still -107 to -257 MHz/V, because the core current follows the bias cell's vbn, which moves
       50 mV per volt of supply.
     - pushing_mhz_v printed by the vco bench. Pending: vco-pushing, and supply_dbc in the model bench.
   * - R3
     - K_v runs 391 to 731 MHz/V over the corners.
     - vvar from its own stack. K_v at the lock band is now 318 to 719 MHz/V, and the upper half of the
       window tunes 122 to 219 MHz/V at -40 C.
     - kv_mhz_v printed by the vco bench. Pending: vco-kv-spread, and the loopgain rows.
   * - R4
     - Nothing sets the ILFD's pMOS current: 2.1 mA at slow, 4.9 mA at fast; at slow the core dies
       under injection.
     - One centre-tapped coil with its tap at vtap from the bias cell, and the injection gate biased
       from vig. The tap replica cannot carry its current yet, so vtap sits near vss and the core
       still runs at 2.1 to 4.3 mA.
     - ilfd bench (ilfd_lock_below, ilfd_lock_above) at every corner. Pending: ilfd-core-bias, and
       the slow corner's lock rows.
   * - R5
     - K_pd 0.138 uA/rad against 0.375, offset -93 nA: the pump mirrors settle in 1.5 to 3 ns
       against a 2 ns hold.
     - Short cascoded mirrors with equal gate loads, a PMOS pair with PMOS tails and a 32-unit rppd
       string. In the sspd's own deck K_pd was 0.377 / 0.380 uA/rad at typ; in the top level's
       loads (detector bench by hand) it is 0.515 / 0.517 at typ, 0.391 / 0.394 at slow and 0.479 /
       0.487 at fast, so the mirror ratio needs setting again.
     - loopgain bench (kpd_ua_rad_low, kpd_ua_rad_high, offset_na_low, offset_na_high) at every corner.
       Pending: sspd-gain at fast.
   * - R6
     - The dead-zone delay follows the process and the zone has no hysteresis.
     - The zone is a MIM node discharged by a vbn mirror, and `wide` switches part of the mirror off
       for 3 T_ref/8. pfd_cp has its own 74 devices (the first cut had 202) and holds its flip-flops
       in reset while en is low.
     - pfd bench (zone_ns, zone_wide_ns, pump_ua, idle_ua, leak_na) at every corner. Pending: the
       logic bench case with fb drifting across the narrow edge, and pfd-zone-temperature.
   * - R7
     - cml_div2 fails 9 GHz at slow; refbuf's delay moves 238 ps/V with the supply.
     - cml_div2 tails from a local low-voltage mirror, and cml_div2_8g with a weaker hold pair for the
       8 GHz stage: 10 GHz at slow. refbuf's coupling cap cut to 0.25 pF and its inverters resized:
       -109 to -174 ps/V static, and its input settles in 10 ns instead of 35 ns.
     - divider bench (f_max_ghz, f_min_ghz) and refbuf bench (delay_ps, pushing_ps_v, settle_ns) at
       every corner. Pending: refbuf-pushing.
   * - R8
     - settled_pct is taken against the settling run's own final mean, so a slip reads near 0 %.
     - The worst error over the last ten cycles measured from the detector's null; a slip fails.
     - loop bench (lock_settled) at every corner; measurement tests in tests/test_measure_loop.py.
   * - R9
     - The settling run is wired by hand and leaves pfd_cp and the wire loads out.
     - The settling deck is built from spice/kerfclk.sp, with only the oscillator, its coil and the
       dividers behavioural, and every other cell of the top level given a role.
     - loop bench (lock_settled); tests/test_top.py for the top level's reading.
   * - R10
     - correction compares only the first and last samples.
     - The first step must oppose the error, the end must be under 0.9 of the start, and no sample may
       exceed 1.2 of it.
     - loop bench (lock_correction); tests/test_measure_loop.py.
   * - R11
     - The loop bench's measurements have no tests, and CI's cost is set by oversubscription, reltol
       1e-4 and serial whole-top runs.
     - Known-answer tests for every loop measurement, reltol 1e-3 at the 2.5 ps step, one ngspice run
       at a time in every bench, and a CPU line for each step of the loop bench.
     - tests/ (pytest in CI); the README's CPU table from the clean-clone run.
   * - R12
     - No cell has a wire.
     - vco, sspd, pfd_cp, ilfd and cml_div2 are drawn with wires, PMOS above NMOS and signal left to
       right, with labels on ports and a few named nets. The redrawn vco, sspd and ilfd netlists equal
       the earlier ones device by device.
     - The schematics in cells/. Pending: schematics-wired (the cells not redesigned yet).
   * - R13
     - The lock runs start refbuf unsettled, so ck walks about 100 ps in 40 ns.
     - The reference path runs alone until it settles, every later deck starts refbuf's coupling node
       at the settled level for the source's phase, and each lock window's ck period is checked against
       the source's within 0.1 ps.
     - loop bench (lock_harmonic, lock_division) at every corner.
   * - C1
     - With gp and gn at vtap, a vss-referenced vig leaves the injection switch far from its bias.
     - vig is stacked on a copy of vtap in the bias cell; the switch sits at 0.23 to 0.30 V above the
       tap, below conduction at every corner.
     - ilfd bench at every corner. Pending: ilfd-core-bias.
   * - C2
     - A fixed vpg would cap the swing and spread K_pd.
     - vpg from a PMOS replica so that vtail holds: 0.86 to 0.93 V over the corners and temperatures.
     - vtail_v and amplitude_v printed by the vco bench.
   * - C3
     - The settling run would not fit the CI budget.
     - pfd_cp of its own devices, held in reset while disabled. A stand-in tank with long steps between
       the sampling edges moved the settled phase in its comparison with the full carrier, so the run
       uses the full carrier for 0.45 us.
     - The loop bench's CPU line; doc/notes/loop-settling-run.md.
   * - C4
     - The first cut drew 31.5 mW at typ, leaving 4.5 mW for the repairs.
     - The loop bench prints the power of every instance in the lock run.
     - loop bench (power) at typ.
   * - C5
     - Short pump mirrors add a DIBL offset across the vc window.
     - Cascoded mirror outputs; the offset is printed at both ends of the window.
     - loopgain bench at every corner.

Review of the corners work
--------------------------

The repaired cells, the benches and a clean-clone sign-off run of the corners work were read with short
single-cell runs at one corner each (R14 to R26). A reading of the plan as changed by those findings
added D1 to D5. Rows marked pending name a repair or a run that is not in the design yet, and each
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - R14
     - With 30 mV of 20 MHz ripple the oscillator pushes -102 MHz/V at slow 125 C and -132 MHz/V at
       typ 125 C, about -36 dBc at 4.0 GHz from the oscillator alone. The tail has 0.2 V across it, so
       vtail follows vdd at 0.49 V/V.
     - A tail that stays a current source at slow, band bits from a filtered vss-referenced level,
       and at most 20 MHz/V at 20 MHz (D4).
     - Pending: pushing_20m_mhz_v from a 20 MHz ripple run in the vco bench (vco-pushing).
   * - R15
     - Every bias level follows the supply: vvar moves 0.33 V/V at slow, vbn and vdd - vbp 0.15 to
       0.18 V/V.
     - A cascoded constant-gm core and vvar mirror, each level under 0.03 V/V.
     - Pending: a bias run printing each level's movement per volt, static and at 20 MHz (bias-supply).
   * - R16
     - K_pd times K_v at mid-window is 191 to 324 uA MHz/(V rad) against 150, so a linear estimate
       gives 5.7 to 9.4 MHz of bandwidth.
     - K_pd back to 0.375 uA/rad in the top level's loads, and K_v within 15 % across the window from
       varactor groups whose steps are spread across it (D1).
     - Pending: the bandwidth and peaking rows at the model bench, which does not print them yet, with
       the loopgain bench's figures in the meantime; vco-kv-spread and sspd-gain.
   * - R17
     - The 37 % rise of K_pd was put on ck's loads, but the detector bench gives 0.5150 uA/rad with
       pfd_cp and tspc_div4 on ck and 0.5196 without.
     - Find which figure is right and correct the note, the README and the pending reason.
     - Pending: sspd-gain.
   * - R18
     - The dead zone is C dV / I with I from the constant-gm core, so it follows mobility: about 1.9 ns
       at ss -40 C, where the helper never pulls, and 0.34 to 0.42 ns at ff 1.14 V 125 C.
     - A zone taken from something that follows T_ref, within 15 % of T_ref/4 and 3 T_ref/8.
     - Pending: pfd-zone-temperature.
   * - R19
     - Nothing sets the ILFD's current: the tap replica carries 44 to 99 uA of its 140 uA, vtap sits at
       0.043 to 0.070 V, and the injection switches rectify 31 uA each into the tap.
     - The cross-coupled nMOS pair sets the current from a vbn mirror, a slow loop on the coil's tap
       holds the drains' common mode, and the injection gates' bias rides on the tap inside the cell.
     - ilfd bench (each trial's current and ilfd_current_spread_pct) at every corner: 1.39, 1.32 and
       1.40 mA, spread 2.1, 1.4 and 2.4 % (runs by hand, schematic); a tail from vbn sets the current
       (doc/notes/ilfd-colpitts.md).
   * - R20
     - At slow the ILFD is short of excess gain: 0.114 V differential at the drains, loaded Q about
       2.7, injection ratio about 0.23, and off frequency the core collapses.
     - R19's current, then less tank loading and more injection swing.
     - ilfd bench at every corner: with the gate-drain divider mostly cap_cmim the core holds under
       injection at slow (doc/notes/ilfd-slow-collapse.md) and ilfd_lock_below is met; pending:
       ilfd_lock_above at slow (1.50 %), and R19's current (ilfd-core-bias).
   * - R21
     - The ILFD bench counts 8.02 GHz locked at slow while it slips about 670 ppm, counts 7.92 GHz
       unlocked 3 ns after a step, and prints the end of its staircase as an edge.
     - At least 20 ns at each frequency, at most 0.5 ps of drift per window over two windows, a steady
       swing, and each edge bracketed by a locked and a failed step.
     - ilfd bench (ilfd_lock_below, ilfd_lock_above) at every corner; the decision's known-answer
       tests in tests/test_ilfd_bench.py (slow beat, pulling near the edge, collapsing swing, a sweep
       that never fails).
   * - R22
     - At slow cml_buf gives 0.092 V differential peak at the ADC clock input, and nothing measures it.
     - The output swing printed at every corner and bound by a row of the project's own.
     - ilfd bench (out_swing_v) at every corner, bound at 0.12 V by the project's own row
       adc_clock_swing; pending at slow, where the core collapses under injection
       (adc_clock_swing in ``signoff/pending``).
   * - R23
     - With the pump off, the typ lock deck drifts 8.7 ps over the window, because every restart
       rebuilds the tank's swing from rest and the oscillator's slow bias nodes creep back.
     - Every lock run goes on from one instant of the trimmed run (every node voltage and coil
       current), with vpg, vvar and the coupled gates' means held at their operating point, the
       filter at the trimmed level, and vt's mean held through 100 nH for the first 2 ns. A pump-off
       run from that state gated the lock runs at 1 ps (runs by hand moved 0.28 to 0.72 ps) until
       R31 replaced it by a pump-on run from the transistor null.
     - loop bench (lock_null, lock_harmonic, lock_typ_harmonic) at every corner
       (doc/notes/loop-lock-drift.md).
   * - R24
     - At fast the settling run ends while its ten-cycle mean still moves away from the null, so
       settled_pct grows with the run's length.
     - The run pauses every ten cycles and ends on a projection of its final value (R32, D7); a run
       that has not settled by cycle 200 gives no figure.
     - loop bench (lock_settled); tests/test_settle_projection.py for the stop rule and
       tests/test_lock_runs.py for the pausing runner.
   * - R25
     - The loop rows pass with the loop open, and no fault shows a loop row failing.
     - Known-answer tests of the lock-run arithmetic at 31, 32 and 33 times the reference and with a
       divide-by-three; the fault fault-circuit-model takes the sampler's enable from hen. The loop
       bench stops after its detector run once the pump shows no gain, and the fault is aimed at the
       loopgain bench, where K_pd of zero leaves the loop no bandwidth (R36).
     - tests/test_lock_runs.py; the fault fault-circuit-model (detector_gain).
   * - R26
     - refbuf pushes -122 ps/V at 20 MHz at slow against 100 ps/V, since its self-bias pole sits at 13
       to 20 MHz.
     - The input gate biased from a vss-referenced replica.
     - Pending: refbuf-pushing.
   * - D1
     - Varactor groups with vt on source and drain put every step below about 0.8 V.
     - The upper groups take vt on their gates and their levels on source and drain.
     - Pending: vco-kv-spread.
   * - D2
     - The ILFD's pMOS cannot carry the slow corner's mirror current at a low tap.
     - pMOS 2 to 2.5 times wider, the tap at 0.3 V or more, tap and current printed at every corner.
     - ilfd bench (each trial's current and ilfd_current_spread_pct) at every corner: 1.39, 1.32 and
       1.40 mA, spread 2.1, 1.4 and 2.4 % (runs by hand, schematic); a tail from vbn sets the current
       (doc/notes/ilfd-colpitts.md).
   * - D3
     - A tap decoupled to vss lets the ILFD follow 20 MHz ripple.
     - The tap decoupled to vdd, and the ILFD's pushing at 20 MHz measured.
     - ilfd bench (each trial's current and ilfd_current_spread_pct) at every corner: 1.39, 1.32 and
       1.40 mA, spread 2.1, 1.4 and 2.4 % (runs by hand, schematic); a tail from vbn sets the current
       (doc/notes/ilfd-colpitts.md).
   * - D4
     - 40 MHz/V of oscillator pushing fails the sideband row with the other blocks at their
       sub-budgets (-38.9 dBc).
     - 20 MHz/V is the oscillator's ceiling.
     - Pending: vco-pushing.
   * - D5
     - A 20 ns dwell at every step of every code costs several hundred CPU-minutes a corner.
     - Each code once at 8.0 GHz for the trim, only the trimmed code's edges by bisection from warm
       states in CI, every code's edges from a make target.
     - The ilfd bench's CPU line in the README; ``make ilfd-edges`` for every code.

Review of the ILFD and lock work
--------------------------------

The landed ILFD and lock work was read side by side, one kind of fault at a time, with short
single-core runs cut from the benches' own decks (R27 to R36). A reading of the plan as changed by
those findings added D6 to D9. The ILFD is now rewired as the reference's Colpitts
(doc/notes/ilfd-colpitts.md). Its findings (R27 to R29, D6, D9) are covered by ilfd bench runs by hand
at each corner, which the clean-clone run of 0d3ce61 repeated with the same figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - R27
     - Each ILFD coil half runs from the pMOS gate to the tap and the drain is a capacitive tap of the
       gate, so at typ the gate leads the drain by 9.9 degrees at 1.49 times its swing. The pMOS
       absorbs 102 uW while the nMOS pair delivers 162 uW, and any cut in V_SG kills the oscillation.
     - Each side's coil from its coil node to its drain, the pMOS gate coupled to the coil node and
       biased so that the pMOS set the current at every corner, with the varactors and injection
       switches across the coil. The tap, vtap and its replica go.
     - ilfd bench (gp_dp_deg, pmos_uw, pair_uw and both lock rows) at every corner: v(gp) at -162.6,
       -162.8 and -160.8 degrees against v(dp), the pMOS pair delivering 275, 191 and 287 uW at
       4.0 GHz (runs by hand, schematic).
   * - R28
     - The ILFD's current follows the injection: 1.66, 2.22 and 2.99 mA at slow, typ and fast, and at
       typ 2.585 mA locked at 7.84 GHz against 2.126 mA at 8.28 GHz within one code.
     - R27, with the core current printed at each edge trial.
     - ilfd bench (each trial's current and ilfd_current_spread_pct) at every corner: 1.39, 1.32 and
       1.40 mA, spread 2.1, 1.4 and 2.4 % (runs by hand, schematic); a tail from vbn sets the current
       (doc/notes/ilfd-colpitts.md).
   * - R29
     - Holding the tap stiff lowers the ILFD's phase response only from 1.007 to 0.899 rad/V, and at
       ss, 1.14 V, -40 C the push run reads 3.46 %/V.
     - The push run on the rewired core at both temperature ends of each corner, with each path's
       share found once on a clean supply.
     - make ilfd-push at both temperature ends (doc/ilfd-push.md, runs by hand); pending: ilfd-pushing
       (slow loses lock under the ripple, fast reads 9.2 %/V at -40 C, the path shares have not run).
   * - R30
     - lock_harmonic counts each run's own tank cycles, so the 4 ps step alone spends 0.0032 of the
       0.005 band and a loop with no pump would pass best.
     - The harmonic is half the sum of the late and early runs' counts, which cancels the step as the
       half-difference cancels a frequency error. Each run's count is printed, and the bench fails
       if either rounds to another harmonic.
     - loop bench (lock_harmonic) at every corner; tests/test_lock_null.py (a step with a common drift
       in both orders, either run on the 31st or 33rd harmonic).
   * - R31
     - The lock runs started at the null of the four-phase fit around the model oscillator. With the
       pump on from there the slow tank drifted 2.73 ps over the window, which a pump-off gate cannot
       see.
     - The null runs find the transistor loop's own null. From the trimmed instant, with the filter
       held at the trimmed vt and the pump on, the mean pump current of three whole cycles is read at
       2.5 ps either side of the fit's null, and a straight line through the six cycles gives the
       null. The settling run and the lock runs start from it, and a pump-on run from the null
       (lock_null) must move under 1 ps over the window before the lock runs count.
     - loop bench (null and lock_null runs, every lock row) at every corner; tests/test_lock_null.py
       for the pump's cycles and the null.
   * - R32
     - At fast the settling run's mean crept toward 4.7 % while the stop rule read 3.68 %, and at slow
       it stopped beside a turning point.
     - The run ends once three successive projections of the final value count and lie within 0.2 %
       of the start of each other, and settled_pct is the worse of the projection and the last ten
       cycles. It is measured from the settling run's own null, found by the pump current on its own
       deck as the transistor null is, since the behavioural tank's null sits 0.25 to 1.75 ps from the
       transistor loop's (doc/notes/loop-settle-offset-fast.md).
     - loop bench (lock_settled) at every corner; tests/test_settle_projection.py.
   * - R33
     - From the measured pushing, the supply sideband adds up to about -31 dBc against -40 dBc, and
       the pending list did not say so.
     - The pending reason gives the estimate by block. The oscillator's pushing is the first redesign.
     - supply_sideband in ``signoff/pending``; pending: vco-pushing.
   * - R34
     - vco.overlap taking the largest overlap, the power figure taking pfd_cp's share with the wrong
       sign and the ILFD preset taking the code farthest from 4.0 GHz left every test passing.
     - Known-answer tests for every function whose output is a row's figure, with the worst in both
       orders.
     - tests/test_row_figures.py; each of the three mutations fails four of its tests.
   * - R35
     - The README's ILFD pushing example and the ILFD swing note quoted stale runs, ci-budget came from
       one host, and the injection dummy was six devices in the top level.
     - Figures from the run that made them, CPU figures with their host, and the dummy as a leaf cell.
     - README, doc/notes/ilfd-swing-and-pushing.md, ci-budget in ``signoff/pending``, the injection
       dummy's own schematic.
   * - R36
     - The faults were a quarter of CI's CPU, since each reran a long bench at every corner.
     - Each fault aims at the shortest bench whose row it moves, the loop bench's last runs go side
       by side where cores are free, and every deck uses KLU.
     - The faults in ``signoff/kerfclk.toml``; the README's CPU table.
   * - D6
     - A DC-coupled nMOS pair on pMOS current sources latches within 12 ns of a 0.5 fC kick.
     - The pMOS gate stays on its coil node, a diode through the coil at DC, and the pair's gates are
       coupled from the far drains and biased from a vbn mirror.
     - ilfd bench's one-sided kicked start at every corner (oscillates at 3.87 to 4.12 GHz in runs by
       hand); tests/test_ilfd_starts.py for the latch and relaxation verdicts. The crossings have not
       run on the rewired cell (crossing-ilfd).
   * - D7
     - The q / (1 - q) projection passes a run that diverges, a turning point and a zero move.
     - A projection counts only while the moves share a sign, shrink (0 < q <= 0.9) and stand above
       the ten-cycle mean's noise, otherwise the run goes on to its cycle cap and fails.
     - tests/test_settle_projection.py (a growing run, a turning point, a zero move).
   * - D8
     - The CPU budget cannot hold on the slower host with the faults' move alone.
     - The budget holds in the clean-clone run where CI runs, and the loop bench loses CPU with no
       figure made weaker.
     - The README's CPU table (ci-budget in ``signoff/pending`` while it does not hold).
   * - D9
     - Each ILFD side can oscillate alone in common mode at 6.9 to 7.0 GHz after equal kicks on both
       drains.
     - The kicked start also kicks both drains equally, and fixed gate capacitance moves from gp-gn
       to vss until that mode dies.
     - ilfd bench's common-mode start at every corner and code (decays to 0.54, 0.40 and 0.81 of
       itself a ns at typ, slow and fast, runs by hand); tests/test_ilfd_starts.py; pending:
       ilfd-common-mode-margin.
