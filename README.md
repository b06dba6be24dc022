# kerfclk

kerfclk is an 8.0 GHz sub-sampling PLL in IHP SG13G2 (1.2 V thin-oxide devices) that clocks a
high-speed ADC. A 250 MHz reference is buffered and samples the oscillator's tank directly, so the
loop needs no divider in its signal path. The 4.0 GHz differential ADC clock comes from a differential
Colpitts injection-locked divide-by-two (ILFD). A sampling loop locks on whichever harmonic it finds
and an ILFD can slip to another ratio, so a frequency monitor counts both ends of the chain against the
reference.

```
 refin(50R) -> refbuf --ck/ckb--> sspd (sampler, antiphase dummy, gated gm pump) --+ vc
                  |                 ^ samples the tank tp/tn                         v
                  +--ck--> tspc_div4 -> clk62 (logic)                   lpf (rppd, cap_cmim) --vt--> vco
                  +--ck--> pfd_cp (helper, dead zone T_ref/4, slip) ------^                       | tp/tn
                             ^ fb 250 MHz                                      coil pi (outside) --+
 tap_h <- tspc_div4 <- tspc_div8 <- cml_div2 <- cml_div2 <- vco_buf (helper) <-------------------+
                          fb                                                                       |
 tap_o <- tspc_div32 <- cml_div2 <- ilfd (Colpitts, 3-bit bank) <- inj <- vco_buf (injection) <---+
                                      +-> cml_buf -> ADC clock (outp, outn)
 bias: one constant-gm cell gives vbn, vbp, vcm and vmid to every block
```

Every block is one xschem schematic under `cells/`, drawn on the kit's devices. The levels above are
hand-written SPICE in `spice/`: the top level `kerfclk.sp`, the coil pi models `coil.sp` (Q = 10 at
8 GHz and at 4 GHz) and the estimated wire loads `wires.sp`. The benches are in `benches/`, with the
ngspice runner, the deck builder and the measurements they share beside them. The control logic is
SystemVerilog in `rtl/`, and `model/` holds the behavioural model of the whole loop (Verilog-A,
XSPICE and the logic through d_cosim, described in `doc/model.md`).

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. Nothing is drawn yet, so no figure comes from a layout. Rows that are not met or not
built are listed in `signoff/pending` with their reasons, and every CI run prints that list.

The rows below come from the clean-clone sign-off run of commit 91f1de0 given under CPU time, where
the row names no other run, at the corners (typ: tt, 1.2 V, 27 C; slow: ss, 1.14 V, 125 C; fast: ff,
1.26 V, -40 C; the oscillator's rows also at the other temperature end). Two figures in a cell are -40 C / 125 C for the vco bench, the low /
high end of the vc window for detector_gain, and the late / early lock runs for lock_division. A
bandwidth range is the smallest and largest over the loopgain bench's lock points. The logic's rows
hold at one corner, since no process corner bears on the logic.

| row | limit | typ | slow | fast | run, source |
|---|---|---|---|---|---|
| coil_q_vco | at most 10.05 | 9.991 | 9.991 | 9.991 | coil deck, pi model |
| coil_q_ilfd | at most 10.05 | 9.991 | 9.991 | 9.991 | coil deck, pi model |
| vco_low_end (GHz) | at most 7.8 | 7.379 / 7.347 | 7.146 / 7.136 | 7.609 / 7.554 | vco bench, schematic |
| vco_high_end (GHz) | at least 8.2 | 8.663 / 8.662 | 8.499 / 8.493 | 8.821 / 8.821 | vco bench, schematic |
| vco_band_overlap (codes) | at least 1.0 | 3.23 / 3.84 | 3.30 / 3.50 | 3.37 / 4.43 | vco bench, schematic |
| vco_band_steps (own row) | at least 0.5 | 0.844 | 0.837 | 0.854 | bands bench, schematic |
| ilfd_lock_below (%) | at least 2.0 | 6.00 | 4.00 | 5.00 | ilfd bench, clean-clone run of 0d3ce61, schematic |
| ilfd_lock_above (%) | at least 2.0 | 6.50 | 2.50 | 12.50 | ilfd bench, clean-clone run of 0d3ce61, schematic |
| adc_clock_swing (V, own row) | at least 0.12 | 0.519 | 0.345 | 0.583 | ilfd bench, clean-clone run of 0d3ce61, schematic |
| detector_gain, _high (uA/rad, own rows) | at least 0.25 | 0.484 / 0.486 | 0.426 / 0.429 | 0.519 / 0.529 | loopgain bench, schematic around a stiff carrier at the fitted amplitude |
| bandwidth_min, _max (MHz) | 3 to 6 | pending: 1.44 to 9.44 | pending: 8.19 to 11.51 | pending: 3.75 to 9.38 | loopgain bench, model fitted to the schematic; the row reads the model bench, which prints none yet |
| peaking (dB) | at most 1.5 | pending: 2.02 | pending: 3.06 | pending: 1.20 | loopgain bench, model fitted to the schematic; the row reads the model bench, which prints none yet |
| cold_start (us) | at most 40 | 36.18 | 36.18 | 36.18 | model bench, model fitted to the schematic, logic through d_cosim |
| lock_settled (%) | at most 5 | 1.405 | 1.354 | 1.201 | loop bench, settle run: bias, refbuf, sspd, lpf and pfd_cp as schematic around the model oscillator |
| lock_harmonic | 31.995 to 32.005 | 31.99945 | 31.99969 | 32.00010 | loop bench, half-sum of the lock runs, schematic |
| lock_division | 1.9995 to 2.0005 | 2.00001 / 2.00000 | 2.00000 / 1.99999 | 2.00000 / 2.00000 | loop bench, lock runs, schematic |
| lock_correction | at least 1 | 1 | 1 | 1 | loop bench, lock runs' half-difference response, schematic |
| model_agreement (%) | at most 20 | 5.08 | 7.74 | 4.73 | loop bench, the model's half-difference response against the transistors' |
| power (mW) | at most 36 | 31.628 | (24.033) | (40.305) | loop bench, lock_late run with pfd_cp's own run in lock, schematic |
| logic_bench, logic_cases | 0 failures, at least 7 cases | 0, 9 | | | logic bench, model with the plan's figures |
| logic_flags_31st, _div3, logic_cal_error | at least 1 each | 1, 1, 1 | | | logic bench, model with the plan's figures |
| logic_reset (unknown bits) | at most 0 | 0 | | | Icarus reset test |

The typical-corner rows lock_typ_settled, lock_typ_division, lock_typ_correction and lock_typ_harmonic
read as the typ column. The same run's loop bench printed these figures on the way:

| figure | typ | slow | fast |
|---|---|---|---|
| transistor null from ck's falling edge (ps), and from the fit's | -29.17, -2.32 | -43.47, +1.23 | -20.56, +2.93 |
| K_pd at the transistor null (uA/rad) | 0.770 | 0.627 | 0.967 |
| the settling run's own null from the transistor null (ps) | -0.71 | -1.75 | +0.26 |
| settling run: cycles, projected final error (% of the start) | 150, 0.123 | 190, 0.004 | 140, 0.174 |
| lock_null: move over the window from the transistor null (ps) | 0.888 | 0.525 | 0.246 |
| each lock run's own harmonic, late / early | 32.00247 / 31.99644 | 32.00233 / 31.99706 | 32.00307 / 31.99712 |
| the model's K_v at its vt for 8.0 GHz (MHz/V), and that vt (V) | 585.6, 0.5817 | 482.4, 0.6765 | 493.5, 0.5990 |
| largest difference of the model's step response from the transistors' (ps) | 0.194 | 0.303 | 0.179 |
| simulated us per CPU-s, model / whole top level on transistors | 1.76 / 0.00025 | 1.83 / 0.00030 | 1.56 / 0.00025 |

Each lock run's own count differs from the half-sum by the 4 ps step, as it should (0.0030 at typ
against the 0.0032 of a step corrected in full). The settling run is measured from its own null,
since the behavioural tank settles 0.25 to 1.75 ps from the transistor loop's null, and measured from
that null the slow run projected 5.56 % (`doc/notes/loop-settle-offset-fast.md`).

The ILFD bench decides lock strictly (20 ns at each frequency, at most 0.5 ps of drift a window).
The ILFD is now wired as the reference's Colpitts (`doc/notes/ilfd-colpitts.md`), and its rows above
come from the clean-clone run of 0d3ce61, which gave the same figures as the runs by hand at ef3508d.
That run prints the ILFD's current (1.39, 1.32 and 1.40 mA, spread 2.1, 1.4 and 2.4 % over
the trimmed code's locked trials), v(gp) at -162.6, -162.8 and -160.8 degrees against v(dp), and the
pMOS pair delivering 275, 191 and 287 uW at 4.0 GHz beside the nMOS pair's 167, 91 and 190 uW. In the
same run the loop bench's lock rows hold on the rewired cell at every corner, with 30.85 mW at typ.
The bandwidth and peaking rows are judged at the model bench, which does not print them yet, so they
fail at every corner. The loopgain bench still computes them on the same fitted loop, and there they
miss where K_pd K_v is far from the plan's, which waits for the oscillator's K_v spread and the
detector's gain (`doc/notes/loopgain-bandwidth.md`). The rows of jitter, supply sideband, reference spur and
the logic's flow are pending, because their bench or part is not built yet.

The project's own row adc_clock_swing holds the differential peak at outp and outn to at least 0.12 V
(its reason is in `signoff/kerfclk.toml`). The rewired ILFD's supply pushing at both temperature ends
is in `doc/ilfd-push.md` (runs by hand, schematic) and against its budget of 1.5 %/V in ilfd-pushing in
`signoff/pending`.

Block figures at the lock band, from the vco bench in the run of 7c03252 (schematic), whose oscillator cell has not changed since: K_v is 486 / 627 MHz/V at typ,
610 / 748 at slow and 399 / 560 at fast, supply pushing is -124 to -269 MHz/V, vtail holds 0.87 to
0.93 V and the tank swings 0.64 to 0.78 V differential. In the run of 14fd365 the loop's own fits found band 9 at
typ, 7 at slow and 12 at fast, preset ILFD codes 1, 1 and 2, and K_pd of 0.475, 0.402 and 0.544 uA/rad
from the three-phase fit around the fitted oscillator.

Two short benches, bands and loopgain, carry rows of the project's own, so that the circuit faults
are caught without rerunning the long benches. The bands bench (`benches/bands.py`) steps all 16 band codes in one
transient at vt = vdd/2, 10 ns a code, and `vco_band_steps` holds the smallest fall from one code to
the next to at least half the mean fall, since the band search needs every band below its
lower-numbered neighbour (the row's reason is in `signoff/kerfclk.toml`). The fault vco-band-weights
fails it (step_ratio -12.9 at every corner) in runs by hand on the development host at a965f95
(schematic), and again in the clean-clone runs of 14fd365 and e5f0d30. The rows `detector_gain` and
`detector_gain_high` hold K_pd at each end of the vc window to at least 0.25 uA/rad, two thirds of the
plan's 0.375, under which the loop falls below the 3 MHz bandwidth row. The loopgain bench prints them
from its own detector runs. The fault fault-circuit-model takes the sampler's enable from hen, so the
pump never acts and K_pd is 0 at the low end of the window. The loopgain bench then stops before the
high end and prints `bw_mhz = 0`. The fault is judged on detector_gain, because the bandwidth rows
read the model bench, which prints no bandwidth yet (the loopgain bench under the fault, run by hand
at typ on a patched copy of the tree, took 223 CPU-s on this host).

The block benches that no row reads (pfd, divider, refbuf) do not run in CI. Their figures
come from `signoff sim signoff/kerfclk.toml BENCH --corner typ,slow,fast` runs by hand (schematic):
the pfd, refbuf and detector rows on the cells of commit 5da420e (the detector bench ran in CI for its
own rows until the loopgain bench took them over, and gave the same K_pd in the clean-clone run of
14fd365), which these benches' cells still are, and the divider row on the repaired cml_div2 (runs in
`doc/notes/div-crossing-passives.md`). The detector bench now runs by hand from `benches/crossings.toml`
(`signoff sim benches/crossings.toml detector --corner typ`):

| bench | figure | typ | slow | fast |
|---|---|---|---|---|
| pfd | dead zone, narrow / wide (ns) | 0.99 to 1.03 / 1.49 to 1.53 | 0.99 to 1.02 / 1.41 to 1.47 | 0.90 to 0.93 / 1.39 to 1.43 |
| pfd | pump (uA), idle with en low (uA) | 40.5, 0.040 | 42.7, 0.048 | 40.3, 0.049 |
| divider | the helper pair divides up to (GHz) | 12 (top of sweep) | 11 | 12 (top of sweep) |
| refbuf | delay (ps), pushing static / 20 MHz (ps/V) | 89, -135 / -95 | 121, -173 / -122 | 65, -109 / -77 |
| refbuf | input settling time constant (ns) | 9.8 | 12.2 | 7.8 |
| detector | K_pd at vc 0.3 V / vdd - 0.3 V (uA/rad) | 0.515 / 0.517 | 0.391 / 0.394 | 0.479 / 0.487 |
| detector | pump offset at the same ends (nA) | +29.7 / -6.0 | +31.8 / -4.3 | +47.6 / -5.2 |

The detector bench builds its decks from the top level's blocks, so ck carries pfd_cp, tspc_div4 and
the wire loads. With them K_pd reads about 37 % above the figure of the sspd's own deck at typ, so it
exceeds 1.2 of the plan's 0.375 uA/rad at typ and fast (`signoff/pending`, sspd-gain).

### Crossings

`make crossings` ran each block's shortest bench once beyond the three corners: ss devices at 1.14 V and
-40 C, ff devices at 1.14 V and 125 C, and the passives' corner against the transistors' (ss with bcs
passives at 125 C, ff with wcs passives at -40 C). `doc/crossings.md` keeps every line those runs printed,
with the revision of each section (schematic). The coils, the oscillator and refbuf work at all four. The
oscillator meets its three rows at each, with supply pushing of -73 to -419 MHz/V. Three blocks fail
somewhere:

| block | crossing | what happened | now |
|---|---|---|---|
| ilfd | ss, -40 C / ff, 1.14 V, 125 C / ss with bcs passives | divides by two only 1.0 % / 0.5 % below 8.0 GHz; with bcs passives no code divides 8.0 GHz by two | pending (crossing-ilfd) |
| cml_div2 | ss with bcs passives | the 4 GHz stage did not start | mended: longer loads raise the hold pair's gain from 0.99 to 1.17; divides 3 to 10 GHz there |
| pfd_cp | all four | the dead zone leaves the bench's offset sweep | pending (pfd-zone-temperature) |

After the divider's repair, cml_div2_8g still divides nothing below 6 GHz at ff devices, 1.14 V and
125 C. That lies below the oscillator's band, and the first cut did the same.

The detector's K_pd spans 0.255 to 0.671 uA/rad over the crossings (sspd-gain).

## Using it

Two commands do all the set-up, from the project's root:

| command | what it does |
|---|---|
| `make loop` | netlists the cells, compiles the Verilog-A and runs the loop bench at the typical corner |
| `make test` | the same build, then the measurement and model tests (pytest) |
| `make synth` | maps the logic onto the kit's standard cells with Yosys, log in `build/synth/yosys.log` |

`make loop` shows each of the bench's lines as its run ends, with that run's ngspice CPU seconds, and
then the figures that `signoff sim` read. It takes about half an hour on one core.

`make signoff` runs every bench at every corner, as CI does (see CPU time). `make crossings` runs
each block's shortest bench beyond the three corners and writes `doc/crossings.md`, and
`make ilfd-edges` writes every ILFD code's lock edges to `doc/ilfd-edges.md`. CI runs neither.

The project needs these tools on the path: ngspice, xschem, OpenVAF, Icarus Verilog, Yosys with
read_slang, Python 3 with numpy and pytest,
the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges the
design against the locked limits in `signoff/kerfclk.limits.toml`. Its last line is the verdict. Only
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
which is the state of the project today.

## Top-level ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.2 V +-5 % |
| refin | in | 250 MHz reference through 50 ohm |
| outp, outn | out | 4.0 GHz differential ADC clock |
| b3..b0 | in | oscillator band, code 0 is the highest band |
| k2..k0 | in | ILFD tank code, code 0 is the highest frequency |
| hen | in | helper pump enable |
| sen | in | sampling pump enable |
| pre | in | ties vc and vt to vmid |
| en | in | bias enable |
| wide | in | widens the helper's dead zone from T_ref/4 to 3 T_ref/8 once acquisition is done |
| clr | in | clears slip |
| slip | out | set by a helper pump pulse wide enough to fire its latch; the narrowest pulses, just outside the dead zone, pump without setting it |
| fb | out | 250 MHz helper feedback |
| tap_h, tap_o | out | 62.5 MHz monitor taps of the helper chain and of the ILFD chain |
| clk62 | out | reference divided by four, the logic clock |

## Logic

The control logic is synthesisable SystemVerilog in `rtl/`, one block a file, with `kerfclk_logic`
at the top. It runs on clk62 and counts fb, tap_h and tap_o each in a Gray counter clocked by that
signal, which clk62 reads through two-flop synchronisers. A window's count is the difference of two
such reads W cycles apart, and the count is exact to within one, because only one Gray bit can be in
flight at a sampling edge.

| file | block |
|---|---|
| `kerfclk_logic.sv` | top level with the three counters, the window, the watchdog, the sequencer and the registers |
| `tap_counter.sv`, `gray_counter.sv`, `synchroniser.sv`, `reset_synchroniser.sv` | a tap's counter in its own domain and its read on clk62 |
| `window_counter.sv` | counts fb and both taps over 64, 128 or 256 cycles |
| `sequencer.sv` | the acquisition steps, lock checks and flags |
| `watchdog.sv` | stopped-reference watchdog on tap_h |
| `registers.sv` | register block |
| `kerfclk_logic_cosim.sv` | the same logic with one input and one output vector for ngspice's d_cosim |

| port | direction | use |
|---|---|---|
| clk62 | in | 62.5 MHz logic clock, the reference divided by four |
| rst_n | in | asynchronous reset, active low |
| fb | in | 250 MHz helper feedback, counted in its own Gray counter |
| tap_h, tap_o | in | 62.5 MHz monitor taps of the helper chain and of the ILFD chain, each in its own Gray counter |
| slip | in | pfd_cp's sticky flag, set as on the top-level port |
| b[3:0] | out | oscillator band, code 0 is the highest band |
| k[2:0] | out | ILFD tank code, code 0 is the highest frequency |
| hen, sen | out | helper and sampling pump enables |
| pre | out | ties vc and vt to vmid |
| en | out | bias enable |
| wide | out | widens the helper's dead zone to 3 T_ref/8 |
| clr | out | clears slip |
| addr[3:0], wdata[7:0], we | in | register port, written on clk62 |
| rdata[7:0] | out | register read, combinational from addr |

rst_n resets every flop at once and is released on the second edge of each block's own clock. After
reset the start bit is set, so the sequencer goes through the acquisition steps of the plan. Every
window starts with 4 cycles of settling, the first 2 of them with clr high, and is judged 2 cycles
after it ends, so that a slip at its end still reaches the sequencer through its synchroniser. The
outputs b, k, en, pre, hen, sen, wide and clr come straight from flops.

| step | state | what the logic does | clk62 cycles |
|---|---|---|---|
| 1 | 1 | en high, pre high, hen and sen low | 64 |
| 2 | 2 | four binary steps on b from code 8, fb over 64 cycles against 256 (a count of 256 or more keeps the bit, since a higher code is a lower frequency), then codes c and c + 1 over 128 cycles against 512, and the nearer is kept | 548 |
| 3 | 3 | pre low, hen and sen high. wide goes high after a 256-cycle window with tap_h within one count of 256, and the step ends after a further window with no slip and tap_h within one count | at least 524 |
| 4 | 4 | every k over 64 cycles, locked where tap_o and tap_h agree within one. The middle of the run of locked codes (the lower one of an even run) is taken, and the next code up (down from 7) must agree within one over 256 cycles | 823 |
| 5 | 5, 6 | 256-cycle windows with no slip, both taps within one count of 256, tap_o within one of tap_h and the drift within two counts. Lock goes high after the first that passes | 262 each |

That is about 2220 cycles, or 35.5 us, from reset to lock when the helper needs no more than step 3's
two windows. Step 3 gets 1000 cycles (16 us). When they run out, b moves to the other of the two codes
of step 2, vt is preset to vmid again for 64 cycles (state 8), and step 3 starts over. A second
timeout raises band_err. A missing locked code, a run of locked codes with a gap in it or a failed
neighbour raises cal_err. Either error halts the sequencer (state 7) with the loop left enabled.

The drift is how far the running count of tap_o has moved against that of tap_h since step 5 began,
read at the end of each check window, so it adds up the phase walk of every window since then. A
free-running ILFD code 0.1 % from 4.0 GHz (design review case 12) walks one count in about four windows.
A drift beyond two counts fails the check and sets cal_err, since the status register has no bit of
its own for it.

A check that fails while locked drops lock, sets lol and restarts at step 2 with pre high. With the
manual bit set the sequencer stays in step 5, so lock goes high again after the next window that
passes. The watchdog runs on tap_h and fires after 8 tap_h cycles in which a toggle from clk62 has not
changed. Its flag goes straight into the status byte, so with clk62 stopped the status reads lock low,
lol high and watchdog high. When clk62 runs again, the sequencer acknowledges the flag, which clears it
in the tap_h domain, records it and restarts at step 2.

### Registers

Reads are combinational from addr. Writes take effect on the clk62 edge with we high.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | control | rw | 0 start, 1 manual, 2 band force, 3 code force | 0x01 |
| 1 | status | ro | see below | 0x00 |
| 2 | band | 3:0 rw, 7:4 ro | 3:0 forced band, 7:4 band in use (b) | 0x88 |
| 3 | code | 2:0 rw, 6:4 ro | 2:0 forced code, 6:4 code in use (k) | 0x33 |
| 4 | edges | ro | 2:0 lower lock edge, 6:4 upper lock edge, 7 edges valid | 0x00 |
| 5 | state | ro | 3:0 sequencer state, 4 window running, 5 other band tried, 6 wide | 0x00 |
| 6, 7 | fb count | ro | last window's fb count, low byte at 6, bits 9:8 at 7 | 0x00 |
| 8, 9 | tap_h count | ro | last window's tap_h count, as fb | 0x00 |
| 10, 11 | tap_o count | ro | last window's tap_o count, as fb | 0x00 |
| 12 | window | ro | 1:0 length of the last window (0 is 64 cycles, 1 is 128, 2 is 256) | 0x00 |
| 13 | drift | ro | drift in counts, signed, held at 127 and -128 | 0x00 |
| 14 | lock map | ro | bit n set when code n locked in the last sweep | 0x00 |
| 15 | | ro | reads 0 | 0x00 |

Writing start low puts the sequencer in state 0 with en low. Writing it high again starts from step 1
and clears every status flag. With band force set, step 2 is skipped and b comes from register 2,
and a timeout in step 3 raises band_err at once. With code force set, step 4 is skipped and k comes
from register 3. The sequencer states are 0 idle, 1 to 5 the steps, 6 locked, 7 halted on an error
and 8 the preset before the other band.

| status bit | flag | set when |
|---|---|---|
| 0 | lock | a check window passes, low while the watchdog's flag is up |
| 1 | lol | a check fails after lock, or the watchdog fires |
| 2 | cal_err | no locked code, a gap in the run, a failed neighbour, or a drift beyond two counts |
| 3 | band_err | step 3 times out on both bands |
| 4 | harmonic error | tap_h is more than one count off 256 in a step 5 window, or in the last step 3 window when band_err is raised |
| 5 | division error | tap_o is more than one count off tap_h in a step 5 window |
| 6 | watchdog | the watchdog has fired, or its flag is up now |
| 7 | | reads 0 |

### Checks of the logic

`benches/logic_reset.py` holds rst_n low for five clk62 cycles with every input at a known level, then
reads every output and rdata at all 16 addresses in reset and again four cycles after release, and
prints `reset_unknown`, the number of bits that are x or z. It reads 0. The RTL compiles in Icarus 13
(`iverilog -g2012`) and `make synth` maps it with Yosys (read_slang) onto the typical library of the
kit's standard cells. At commit 3f2022b, whose RTL is the current one, the result has 1710 cells, 330 of them flip-flops (sg13g2_dfrbpq_1), and
29 558 um2, with no latch. `tests/cases/logic_cosim.cir` runs the d_cosim wrapper in ngspice and checks
that en rises on the third clk62 edge after reset is released.

`benches/logic_check.py` runs the logic in Icarus inside a behavioural loop (`benches/logic_check_tb.sv`).
It has band frequencies of 8.66 GHz less 82 MHz a code, a K_v of 500 MHz/V, a helper that pulls vt at
0.2 V/us and slips every reference cycle until the loop locks, taps as divided clocks, and an ILFD whose
codes run 1.5 % apart about 4.0 GHz and lock within 3 %, so codes 2 to 5 lock. The faults start at
45 us. These are the results of the ten cases over 100 us from `python3 benches/logic_check.py` at
commit 4a96eaa, with the behavioural loop around the RTL, in 4.8 s of wall time on the development host:

| case | what happens | lock at (us) | status at 100 us |
|---|---|---|---|
| cold | cold start, band 8 is 4 MHz above 8.0 GHz | 36.18 | 0x01, band 8, code 3, edges 2 and 5 |
| boundary | 8.0 GHz halfway between bands 8 and 9 | 36.18 | 0x01, band 8 |
| nearer | bands 7 and 8 are 66 MHz above and 16 MHz below 8.0 GHz, so the search ends on 7 and keeps 8 | 36.18 | 0x01, band 8 |
| retry | band 8 never captures, and the helper slips on | 53.22 | 0x01, band 9, other band tried |
| nolock | every code free-runs 10 % low | never | 0x04 |
| weak | no injection, codes free-running 1.4 % low, 0.1 % high and 1.6 % high near 4.0 GHz (case 12) | never | 0x04, run 2 to 4, code 4 fails as neighbour |
| h31 | the loop moves to the 31st harmonic | 36.18 | 0x3e |
| div3 | the ILFD divides by three | 36.18 | 0x26 |
| rail | the oscillator is held 10 MHz off with the helper slipping, taps read 256 or 257 (design review case 9) | 36.18 | 0x03, relocked |
| refstop | clk62 stops for 1 us | 36.18 | 0x42 while stopped, 0x43 after relocking |

In h31 the ILFD leaves its lock range as well, so the division error and cal_err come with the
harmonic error. The fault stays in the model in h31 and div3, so the restart ends in band_err or
cal_err and the sequencer halts. These checks
run in `tests/test_logic.py`, with the reset count, the cosim deck and the synthesis.

### The logic bench

`benches/logic.py` runs the same RTL through d_cosim inside the behavioural model, so the band search,
the helper, the ILFD centring and the lock checks act on the plan's filter, detector, helper pump and
Adler ILFD rather than on a loop written for the logic. No process corner bears on the logic, so the
bench gives the model the plan's nominal figures and fits nothing. The 16 bands take equal steps of
1/f^2, 80 MHz apart near 8 GHz, and run from 8.73 GHz (code 0) to 7.50 GHz (code 15) at vmid, with
band 8 at 8.004 GHz. K_v is 400 MHz/V at vmid, 345 and 376 MHz/V at 0.3 and 0.9 V, and 223 and
261 MHz/V at the rails. K_pd is 0.375 uA/rad with a 1 ns hold, the filter is 20 kohm, 21 pF,
0.45 pF, 2 kohm and 0.4 pF, and the helper pumps 40 uA with zones of T_ref/4 and 3 T_ref/8. The ILFD
codes run 1.5 % apart from 5.25 % above to 5.25 % below 4.0 GHz and lock within 2.75 %, so codes 2 to
5 lock and the logic must take code 3. addr rests at the status register, and at the end of each
run the band, code, edges, state, drift and lock map registers are read in turn.

Every fault starts at 38 us, after the lock at 36.18 us. In case 3 the tank is forced to 31 f_ref, in
case 6 it is forced 10 MHz high whatever vt does, which stands for a loop that has run vt into a rail
short of 8.0 GHz, and in case 4 the ILFD's output becomes the tank divided by three. Case 5 sets the
lock range to zero, and case 8 has every code free-running 1.5 % apart with code 3 0.1 % above
4.0 GHz. Case 7 stops the reference, and with it clk62 and the sampler, after its last cycle before
38 us.

After lock, fb sits 1.035 ns after ck, 35 ps outside the narrow zone, because the helper lets go at
the zone's edge and the sampling loop then settles on the tank's nearest null. Lock holds there only
because wide is already high (design review case 13). Case 9 therefore first brings fb to 0.85 ns,
inside T_ref/4, over 1.5 us, and then drifts it out to 1.25 ns over 4 us. It measures fb against ck
at both ends of the drift, so a drift that misses the narrow edge fails the case.

These results are from `signoff sim signoff/kerfclk.toml logic --out /tmp/logicbench/run1` at commit
a0eb33e (source: model), and the clean-clone run of 91f1de0 gave the same figures and verdicts. The nine runs took 112.5 CPU-s together on the development host, 3.0 to
4.2 simulated us per CPU-s, in 2.0 minutes of wall time on two cores.

| # | case | checks | lock at (us) | at the end | result |
|---|---|---|---|---|---|
| 1 | cold start | lock by 40 us, no error flag, band 8, code 3, edges 2 and 5, state 6 | 36.18 | 0x01, band 8, code 3, state 6 | pass |
| 2 | 8.0 GHz halfway between bands 8 and 9 | lock, band 8 or 9, vt within 0.3 to 0.9 V, no band_err | 36.18 | 0x01, band 8, vt 0.500 V | pass |
| 3 | lock forced on the 31st harmonic | harmonic error and lol, lock low | 36.18 | 0x36, searching the band again | pass |
| 4 | ILFD stuck at divide-by-three | division error and lol, lock low | 36.18 | 0x26, searching the band again | pass |
| 5 | no ILFD code locking | cal_err, no lock, state 7 | never | 0x04, code 4, state 7 | pass |
| 6 | oscillator 10 MHz off | lol within two 256-cycle windows, lock low | 36.18 | 0x02, lol 2.4 us after the fault | pass |
| 7 | reference stopped | clk62 stopped, status with lock low, lol and watchdog | 36.18 | 0x42 | pass |
| 8 | free-running ILFD (design review case 12) | cal_err, no lock, state 7 | never | 0x04, code 4, state 7 | pass |
| 9 | fb across the narrow edge (design review case 13) | lock held, no slip, no lol, wide high, fb 0.85 ns and then 1.25 ns from ck | 36.18 | 0x01, fb 1.250 ns after ck | pass |

In cases 5 and 8 the codes 0.75 % and 0.1 % from 4.0 GHz read within one count over 64 cycles, so
centring takes a run of two or three codes, and the neighbour counted over 256 cycles raises cal_err.
In case 3 the ILFD leaves its lock range too, so the division error and cal_err (from the drift)
come with the harmonic error. The bench prints failures (checks missed over all cases), cases,
flag_h31, flag_div3 and flag_calerr from cases 3, 4 and 5, and the reset count. Its runs go side by
side on the cores that no ngspice holds, one ngspice each, and case 9 waits for case 1, whose fb
offset at 38 us sets its drift. `tests/test_logic_bench.py` checks the status decoding, each verdict
on made-up events and the model's fault keys. The fault `tests/cases/faults/logic-div3.patch` makes
the lock check compare tap_h with itself in its division test. In `signoff sim` on a copy of commit
a0eb33e with the patch applied (`--out /tmp/logicbench/fault2`), case 4 ended with status 0x06, lock
fell but the division error never rose, and the bench printed flag_div3 = 0 and failures = 1, so
logic_flags_div3 and logic_bench both failed.

## The model

The model is the whole loop in the phase domain, so that ngspice steps at the reference rate and not
at the carrier: the oscillator is an integrator of its excess phase with the tank's inverse-square law
f(code, vt), the sampled detector gives the pump's mean current as a sinusoid of the tank's phase at
each sampling edge and drives it for the hold time, the filter is the lpf cell's R and C values, the
helper PFD with its dead zone is XSPICE, the dividers are phase thresholds, the ILFD follows Adler's
equation, and the logic runs in Icarus through d_cosim. `doc/model.md` gives its equations and
parameters. Three benches run it:

| bench | what it fits at the corner | what it runs |
|---|---|---|
| model | the oscillator's tank law (one transient through band codes and vt), the detector held at mid-window, the filter's AC, the helper's pump and dead zones, every ILFD code's free-running frequency and one code's lock range | a 45 us cold start from reset, with the logic, printing `coldstart_us` when the lock bit rises |
| loopgain | the tank law and tuning curve at both temperature ends, the detector at both ends of the vc window, the filter's AC | the sampled loop's jitter transfer at each lock point (see The loopgain bench) |
| loop | its own fits (see The loop bench) | the model's phase-step response beside the transistors' (`agree_pct`) |

The model bench's fits and cold start in the clean-clone run of 91f1de0 (model fitted to the
schematic, this host):

| figure | typ | slow | fast |
|---|---|---|---|
| band nearest 8.0 GHz at vdd/2, and the law's vt for 8.0 GHz (V) | 8, 0.624 | 4, 0.539 | 11, 0.571 |
| K_v there, law / measured curve (MHz/V) | 547 / 530 | 916 / 865 | 593 / 539 |
| the law's worst error over its points (MHz) | 6.4 | 6.1 | 3.9 |
| K_pd at the null, vc at mid-window (uA/rad), pump acting after each edge (ns) | 0.492, 2.04 | 0.432, 2.05 | 0.535, 2.03 |
| helper pump (uA), dead zone narrow / wide (ns) | 40.6, 1.01 / 1.51 | 42.8, 1.01 / 1.44 | 40.5, 0.92 / 1.41 |
| ILFD lock half-range at the output (MHz) | 223 | 156 | 231 |
| cold start: bands tried, codes tried at the end | 0 8 12 10 9 8 9 8, 3 2 | 0 8 4 6 5 4 5 4, 2 1 | 0 8 12 10 11 12 11, 4 3 |
| coldstart_us (lock bit high) | 36.18 | 36.18 | 36.18 |
| cold start CPU-s, simulated us per CPU-s | 12.5, 3.6 | 11.2, 4.0 | 10.8, 4.2 |

The cold start is set by the logic's windows: lock rises at the end of the first step-5 window at
every corner (`doc/notes/logic-acquisition-budget.md`). The ILFD's lock half-range comes from Adler's
equation on one injected run and is wider than the cell's measured edges (ilfd-model-lock-range in
`signoff/pending`).

The logic bench runs it with the plan's nominal figures instead, since no corner bears on the logic
(see The logic bench). A 45 us cold start takes about 11 CPU-s, about 4 simulated microseconds per
CPU-second, against 0.00025 to 0.00030 for the whole top level on transistors (model bench and loop
bench in the clean-clone run of 91f1de0 on this host).

## The loop bench

The whole loop on transistors would take far longer than 30 minutes a corner at 50 steps a cycle, so
the loop bench (`benches/loop.py`) uses the two-run form. Its decks are built from the top level in
`spice/kerfclk.sp`, so a block that changes its ports needs no change in the bench. The fits and runs
live beside it (`reference.py`, `oscillator.py`, `ilfd_preset.py`, `sampling.py`, `lock.py`), and each run
is named in the bench's output.

1. `reference` runs the blocks on ck for 160 ns and checks that the ck period over the last ten cycles
   is the source's within 0.1 ps. Every later run holds refbuf's coupling node at the level that this
   run has at the same phase of the source, and lets it go before the first edge, because refbuf
   started from its operating point walks ck by about 100 ps over the first 100 ns.
2. `fit-vco` finds the band nearest 8.0 GHz and fits f(vt) from transient runs of the oscillator with
   everything that loads its tank, at the corner: both end bands, the two bands either side of 8.0 GHz
   on the line between them, and three points of the chosen band across the window.
3. `detector` measures the pump current at three phases of that oscillator with vc held at the lock
   point, at the 2.5 ps step, and fits the null, K_pd and the offset. A pump that shows no null, or
   a K_pd under a tenth of the plan's 0.375 uA/rad, cannot close the loop, so the bench prints
   `correction = -1` and stops here without the later figures. This null is only the first guess of
   step 6.
4. `fit-ilfd` runs the ILFD free and then injected at 8.0 GHz through its buffer from a Verilog-A
   oscillator (`model/vco_carrier.va`) fitted in step 2, and presets the code that divides by exactly
   two with its free-running frequency nearest 4.0 GHz.
5. `trim` runs the whole top level with the sampling pump off and the filter held at vt (vt itself
   through the inductor of step 8). Every whole-top run holds vpg and vvar at their operating point
   and the means of the resistor-fed coupled gates at their bias levels, because their filters take
   hundreds of ns to settle after start-up. The first run goes 36 ns from the fits' states. Each
   later run goes on for 8 ns from one instant at the end of the run before it (every node voltage
   and coil current, taken in the middle of the source's low half), with the filter's nodes moved by
   the change in vt, until the oscillator is within 0.1 MHz of 8.0 GHz.
6. `null` finds the transistor loop's own null. Two runs go on from the last trim run's instant with
   the filter held at the trimmed vt and the sampling pump on from 2.2 ns, with the reference placed
   2.5 ps either side of the detector's null. The sampler drives vc through a zero-volt source, and
   each whole reference cycle's mean pump current is paired with the tank's error at the falling edge
   of ck that opens it. A straight line through the six cycles gives the null and K_pd on transistors,
   and the bench prints how far the null sits from the fit's. The four-phase fit around the model
   oscillator put the start 2.7 ps from this null at slow, which a pump-off run cannot see. A current
   that does not rise as the tank falls late, or a null beyond the cycles by more than their spread,
   stops the bench.
7. `settle` is the top level with the oscillator, its coil and the dividers behavioural: bias, refbuf,
   sspd, lpf and pfd_cp (disabled) run as transistors with their wire loads. It starts a quarter cycle
   from its own null and is measured from it. That null is found as in step 6, on the settling run's
   own deck with vc held, from two runs 2.5 ps either side of the detector's null (`settle_null`,
   right after the detector). It sits up to about 2 ps from the transistor loop's, which we take to
   come from the stiff model tank (not isolated further), and the bench prints both and where
   the settled run ends against the transistor null. ngspice pauses every ten cycles from cycle 70.
   At each pause the ten-cycle means give a projection of the final error from 20-cycle moves (last
   mean + last move x q / (1 - q)), which counts only while the two moves share a sign, 0 < q <= 0.9
   and the last move stands clear of the noise of a ten-cycle mean. The run ends once three
   successive projections count and lie within 0.2 % of the start of each other, and `settled_pct`
   is the worse of the last projection and the worst error of the last ten cycles, as a share of the
   start. A run that has not settled by cycle 200 gives no figure, and a run that ends a whole cycle
   away has slipped and gives none either. The settling run and its own null run a windowed carrier.
   It swings fully through the sampler's track phase, from 300 ps before ck rises (the dummy's edge)
   to 100 ps after ck falls, and sits at its common mode through the rest of the hold phase. The step
   is 2.5 ps around each edge of the source and of ck, at most 20 ps in the rest of the track phase and
   at most 40 ps in the hold phase, placed from the reference run's edges of ck, and a run whose edges
   of ck leave the full swing fails. In the note's runs at typ on this host its cycles agree with the
   full carrier's within 0.016 % of the start, for 0.34 of the CPU. A carrier only around the edges
   raised K_pd by 9.5 %, because the held value depends on the whole track phase
   (`doc/notes/settle-carrier-window.md`).
8. `lock_null`, `lock_late` and `lock_early` go on from the last trim run's instant with the filter
   held at the trimmed vt for the first 2 ns (vt's mean through 100 nH and 630 ohm, which leaves its
   8 GHz ripple alone), which takes the varactors' kick at the restart. The sampling pump is enabled at
   2.2 ns, and the reference is placed so that the tank's falling crossing sits at the transistor null
   (`lock_null`) or 4 ps late or early of it. Each runs ten reference cycles and checks that the ck
   period over its window is the source's within 0.1 ps. `lock_null` must move under 1 ps over the
   window, or the bench fails with the figure, because the lock runs would then measure their start
   rather than the loop (`doc/notes/loop-lock-drift.md`).
   Half the difference of the late and early phase errors is the phase-step response with any
   residual frequency error cancelled. `correction` is +1 when that response's first step moves
   toward zero, its last value is under 0.9 of the start and no value exceeds 1.2 of it. `harmonic`
   is half the sum of the two runs' own counts of tank cycles per reference cycle, which cancels the
   deliberate step. Each run's own count moves by 0.0008 per ps, so the 4 ps step alone would spend
   0.0032 of the 0.005 band. Both counts are printed, and the bench fails if either rounds to another
   harmonic. `division` is printed for each run.
9. `model` runs the phase-domain model (see The model) on the lock band from the same start step as
   the half-difference response, with f(vt) from step 2, K_pd from step 6 at the transistor null, the
   hold time of ck's low half from `lock_late`, and R, C1, C2, R3 and C3 from an AC run of the lpf cell
   with its wires (`filter`). It runs a late and an early loop and takes half their difference too.
   `agree_pct` is the largest difference between that response and the transistors' over the eleven
   sampling instants, as a share of the start step. The bench prints the model's and the whole top
   level's simulated microseconds per CPU-second beside each other.
10. `helper` runs pfd_cp on its own as it sits in lock (en and wide high, fb in phase with ck, inside
   the dead zone) for six reference cycles. `power_mw` is lock_late's supply power with pfd_cp's share
   replaced by this run's, and the bench prints both parts.

The settling run needs only the detector's fit and its own null, so it starts right after them and
runs beside the ILFD fit, the trim, the null runs and the lock runs, whose three runs go side by side
too. Each goes on a core that no ngspice holds when it starts, and where none is free the runs go one
after another. Every line that the bench prints for a run ends with that run's ngspice CPU time in
seconds.

The helper loop stays disabled in the lock runs, because its dividers start in an arbitrary state and
the runs are too short for it to acquire. In lock the helper stays enabled with `wide` high, which is
why its power comes from the separate run.

The arithmetic of the lock runs (window, harmonic, division, errors, power window, centre, trim step
and the settling run's stop rule) lives in `benches/measure.py` and has known-answer tests on
synthetic waveforms in `tests/test_lock_runs.py`, at 31, 32 and 33 times the reference and with a
divide-by-three.

Every deck runs trap at reltol 1e-3 with a 2.5 ps maximum step, which keeps the step pinned at 2.5 ps
so the tank sees the same numerical frequency shift in the fits, the trim and the lock runs
(`doc/notes/loop-step-size.md`). The settling run and its own null hold that step only around the
clock edges (step 7), since their oscillator is the Verilog-A carrier, whose phase does not depend on
the step. A bench runs its ngspice decks one at a time, since signoff already runs benches and corners
side by side on one core each. `KERFCLK_JOBS` raises that for a single bench run by hand. Every
ngspice log ends with the run's CPU time.

## The ILFD bench

The ILFD bench (`benches/ilfd.py`) drives the injection vco_buf from a stand-in for the oscillator's
tank, a sine of the corner's amplitude with a continuous phase behind 50 ohm, and loads the ILFD as the
top level does: its wires, the injection dummy, cml_buf into the ADC input and the monitor divider. It
prints the trimmed code, `below_pct`, `above_pct` and `out_swing_v` for the rows, the drain swing
and its own CPU time. Run with `--push` (`make ilfd-push`), it also gives the supply pushing.

The injection dummy on injd (its own cell, `cells/injection_dummy.sch`) is a copy of the ILFD's
injection input, so that both outputs of the injection buffer carry the same load. It has the cell's 450
fF coupling capacitor, its 5 kohm bias resistor and its two 64u switch gates, with the gate level made
as the cell makes it, from a replica of the drains' level. The switches' drain and source are tied
together at that replica level through a 5 kohm and 1 pF filter. In the ilfd bench inj and injd swing
0.247 and 0.247 V peak at typ.

A step counts as locked only after at least 20 ns at its frequency. Over each of the last two 3 ns
windows the output's phase against half the injection must move by at most 0.5 ps, which is 167 ppm
against the 250 ppm of lock_division. The differential peak must stay above 0.1 V in both windows and
must not fall by more than 3 % from the first to the second, because a core that dies under injection
can still clear a fixed threshold while it collapses.

Before the trim the bench starts the cell twice with no injection. A 0.5 fC kick on dp alone, at code
3, must end in an oscillation between 3 and 5 GHz, and a latched pair (the drains split by more than
0.2 V) or a relaxation below 3 GHz fails the bench. Then every code gets 100 fC on both drains at once
in a short run of its own, which excites only the common mode, where each side alone is a Colpitts
near 7 GHz (D9 in `doc/design_review.rst`). Its envelope must fall at least twice a nanosecond at every
code, judged before any differential mode that the kick seeds.

1. `trim` runs every code in turn at 8.0 GHz in one transient: 4 ns of start-up, then 22 ns for each
   code. As the logic assumes, the codes that lock must form a run, and the trim takes its midpoint
   (the lower code of an even run). Each code's node voltages, averaged over the end of its step,
   are kept as that code's warm state.
2. `below` and `above` find the trimmed code's edges by bisection. Every trial starts from the code's
   warm state, runs 2 ns at 8.0 GHz, ramps to the trial frequency over 1 ns and holds it for 20 ns.
   The probes step out by 2 % up to 18 % until one fails, then halve the bracket down to 0.5 %.
   `below_pct` and `above_pct` are the last locked probes, so every edge lies between a locked trial
   and a failed one. A side that still locks at 18 % stops the bench with an error that gives that
   figure. Each trial prints the ILFD's supply current, and `ilfd_current_spread_pct` is the spread of
   the current over the trimmed code's locked trials and its trim step.
3. `out_swing_v` is the differential peak at outp and outn over the last 3 ns of the trimmed code's
   step in the trim run. The same window gives the phase of v(gp) against v(dp) at 4.0 GHz
   (`gp_dp_deg`) and the power that the pMOS pair and the nMOS pair deliver to the tank at 4.0 GHz
   (`pmos_uw`, `pair_uw`), each from the device's channel current and its drain voltage. Where no code can be trimmed, the bench reads it at the code that drifts
   least at 8.0 GHz, prints it and then fails.
4. `push`, with `--push` only, starts the trimmed code from its warm state at 8.0 GHz and after 10 ns puts 10 mV peak of
   20 MHz on the supply of the ILFD and cml_buf. The injection buffer, the bias cell and the monitor
   divider stay on the clean supply. Over the next 50 ns, one ripple cycle, the phase of dp - dn
   against half the injection is fitted with a 20 MHz tone beside an offset, a slope and the
   harmonics up to the fifth. The run counts as locked when the slope drifts by at most 0.5 ps over
   the cycle, no slip shows in the fit's residual and the swing holds. The step decision above
   cannot be used there, because the ripple itself moves the phase by about 0.5 ps in 3 ns at typ.

`ilfd_push_pct_v` expresses the phase tone per volt of ripple as the shift of the free-running
frequency that would move the phase as much. Adler's equation, linearised about the lock point, passes
a free-running shift df to the phase through one pole, so the phase moves by df / |f_L cos(phi) + j f_m|.
Here f_L is the lock's half range at the output, a quarter of the trimmed code's locked injection range
with each edge at the middle of its bracket, f_m is 20 MHz, and sin(phi) is the detuning of the range's
centre from 8.0 GHz over f_L. For example, in the ilfd bench at typ on the earlier tapped cell (schematic, the clean-clone run of
6b875f6 and a run by hand at 631ae0a, which gave the same figures) the phase at dp and dn moves by
10.1 mrad for 10 mV, and the edges at the middle of their brackets, 7.82 and 8.30 GHz, give
f_L = 120 MHz, sin(phi) = 0.25, cos(phi) = 0.97 and a pole at 116 MHz. So
df = 10.1 mrad x |116 + j20| MHz = 1.19 MHz, or 2.95 %/V of the 4.03 GHz free-running frequency.
The edges are known to 0.5 %, so the figure holds to about 10 %. The plan gives the ILFD 1.5 %/V.

No row reads the pushing yet, so CI runs the bench without the push run, which saves about 3
CPU-minutes of its budget. `make ilfd-push` runs it with `--push` at typ, slow and fast and records
every line in `doc/ilfd-push.md`, failures included. `make ilfd-edges` runs the bench with
`--every-code` at typ, slow and fast and writes every code's edges to `doc/ilfd-edges.md`, failures
included. A code that locks at 8.0 GHz is searched about
8.0 GHz, and any other code about twice its free-running frequency. CI does not run it.
`doc/ilfd-edges.md` has not been written yet, because the first run was stopped at fast for time. Its
typ and slow results are in `doc/notes/ilfd-bench-lock-decision.md`.

CPU time of the ilfd bench by corner, from `signoff sim signoff/kerfclk.toml ilfd --corner C -j 1`
runs by hand at commit 5daaa23, and of the ilfd_edges bench from a run of `make ilfd-edges` at
commit 338bd28 (schematic):

| bench | typ, CPU-minutes | slow | fast | what runs |
|---|---|---|---|---|
| ilfd | 12.0 | 11.7 | 14.0 | the trim run (180 ns), then 8 edge trials of 23 ns at typ and fast and 7 at slow, then the push run (60 ns, 1.7, 2.0 and 1.8 CPU-minutes) |
| ilfd_edges (`make ilfd-edges`) | 60.6 | 14.5 | not finished | the free-running run, the trim run, and each code's centre run and edge trials; at slow every code fails at its centre |

## The loopgain bench

The loopgain bench (`benches/loopgain.py`) fits the sampled loop from block runs at the corner and
computes its closed-loop jitter transfer. The fits live in `benches/fits.py` and the transfer in
`model/loop_transfer.py`. The fits also give the behavioural model its parameters.

1. `oscillator` runs the vco with its tank loads (the vco bench's deck) in stepped transients: band
   codes 0, 1, 2, 4, 8 and 15 at vt = vdd/2 for the bit weights, then vt over 0 to vdd at the band
   nearest 8.0 GHz for the varactor. It fits the model's tank law (band weights and three tanh
   varactor groups, `doc/model.md`) and prints its worst error and its K_v beside the measured curve's.
   The loop itself takes f and K_v from the measured tuning curve (1/f^2 through a monotone
   piecewise-cubic interpolation, moved to other bands by the bit weights), which follows the varactor's
   steps without a fitted form.
2. `detector` holds vc at 0.3 V and at vdd - 0.3 V and runs the top level's sampling blocks around a
   carrier of the fitted amplitude that runs 41.7 MHz above 8.0 GHz, so its phase at the sampling
   edge walks once round the carrier in six reference cycles. Each cycle's mean pump current against
   its own phase gives offset + swing sin(2 pi (x - null)), and K_pd is the slope where the current
   falls through zero. The hold is the time ck spends low, since the pump acts only then.
3. `oscillator` again at the far end of -40 to 125 C, in one transient, with the varactor tuned at the
   band found at the corner's own temperature.
4. `filter` runs an AC sweep of the lpf cell with its wire loads (pre low) at both temperatures and
   fits R, C1, C2, R3 and C3 up to 1 GHz. The loop uses the measured transimpedance to vt itself.

The open-loop gain is K_pd (1 - e^(-s tau)) / (s tau) Z(s) 2 pi K_v / s, with the pump acting for the
hold tau at T_ref / tau times its mean current. The closed loop is L(s) / (1 + sum of L(s + j k w_ref))
over 20 aliases either side, and `bw_mhz` is where |H| last falls through -3 dB. The bench evaluates
the band that the search picks (nearest 8.0 GHz at vt = vdd/2), its two neighbours, that band taken
to the far temperature, and the band found there taken back. K_pd at the far temperature is the
corner's scaled by the ratio of the tank amplitudes, since the detector runs only at the corner's
own temperature. The bench prints every point, then `bw_mhz` twice (the smallest and the largest),
`peaking_db` (the largest) and `kpd_ua_rad_low` and `kpd_ua_rad_high`.

The pump's characteristic clips, so its slope at the null is steeper than the sinusoid's K_pd, which
the rows read. The bench also prints each point's bandwidth with the secant through the two cycles
either side of the null, which gives 17 to 23 % more bandwidth at typ, 11 to 13 % at slow and 3 to 6 %
at fast. At typ and vc = 0.3 V, with the carrier at 0.747 V, the six-phase sweep gives 0.483 uA/rad,
the detector bench's four held phases 0.521 (runs by hand on this host), and a fit up to the third
harmonic through the cycles of both 0.66 uA/rad at the null. The cycles of the sweep and of the held
phases lie on one curve (within 24 nA of 450), so the sweep measures what the held runs do, and the
difference between the figures is the sinusoid's.

The clean-clone run of 91f1de0 (model fitted to the schematic, this host) gave:

| corner | lock band, vt (V) | K_v (MHz/V) | K_pd (uA/rad) | bw at the lock point (MHz) | bw over the points (MHz) | peaking (dB) | CPU-s |
|---|---|---|---|---|---|---|---|
| typ | 8, 0.628 | 530 | 0.485 | 7.43 | 1.44 (band 9) to 9.44 (band 7, also found at 125 C) | 2.02 (band 9) | 346 |
| slow | 4, 0.542 | 865 | 0.427 | 10.3 | 8.19 (band 5, also found at -40 C) to 11.5 (band 3) | 3.06 (band 3) | 382 |
| fast | 11, 0.575 | 539 | 0.523 | 7.41 | 3.75 (band 12) to 9.38 (band 10, also found at 125 C) | 1.20 (band 12) | 367 |

`benches/fits.py` also holds the helper's and the ILFD's fits for the model, which the loopgain bench
does not run. In runs by hand at typ on this host (schematic), `helper` (pfd_cp's bench with fb swept
across each zone's edges, without its idle cycles) gave 40.6 uA and zones of 0.992 / 1.027 ns and
1.490 / 1.527 ns in 39 CPU-s, as the pfd bench does. `ilfd` steps all eight codes in one free-running
transient (4.078 down to 3.695 GHz), then injects code 1 20 MHz above and below twice its
free-running frequency and takes the lock's half-range at the output from the two steady phases with
Adler's equation, in 46 CPU-s. It gave 221 MHz, about 1.8 times the half-range of the ilfd bench's
edges at typ (7.82 to 8.30 GHz, 120 MHz, in the runs given under The ILFD bench), because the locked phase follows Adler's small-signal law while the
edges end where the swing collapses. A model that tests lock against it would lock too widely.

At fast the search finds band 11 at -40 C and band 10 at 125 C, so a part that acquires hot and is
taken cold locks on band 10 at 0.48 V, where it tunes 694 MHz/V (clean-clone run of 91f1de0).

## CPU time

Clean clones' `.ci/run`, each with a copy of the shared lock beside it as in CI and an empty HOME, ran
on the development host, where CI runs (`/usr/bin/time -v`, user plus system):

| commit | wall time on 8 cores | CPU-minutes | verdict |
|---|---|---|---|
| 14fd365 | 34 min 43 s | 176.4 | SIGNOFF FAIL on one item alone, the pending row of lock_harmonic, which that run met at every corner, so the row left the list |
| e5f0d30 | 34 min 54 s | 190.6 | SIGNOFF OPEN, 19 of 39 spec items passed, both faults caught |
| b0acef5 | 37 min 12 s | 208.7 | SIGNOFF FAIL: the loop bench at typ stopped in its comparison with the model, which was asked to find 8.0 GHz on a quadratic f(vt) that does not reach it again toward the rails (`doc/notes/model-agreement-start.md`, now with a test) |
| 315215d | 45 min 20 s | 227.6 | SIGNOFF OPEN, 27 of 39 spec items passed, all three faults caught; another job's oscillator runs shared the machine for its first 20 minutes, so its time and CPU say nothing of the budget |
| 91f1de0 | 34 min 17 s | 188.0 | SIGNOFF OPEN, 27 of 39 spec items passed, every failing item on the pending list, all three faults caught |
| 0d3ce61 | 33 min 31 s | 179.4 | SIGNOFF OPEN, 28 of 39 spec items passed, every failing item on the pending list, all three faults caught |

The run of 0d3ce61, the first on the rewired ILFD, is inside the 45 minutes and 200 CPU-minutes that
CI must keep to, by 10 % on CPU. The commits after it change only this README, the reasons in
`signoff/pending` and the design review. Between b0acef5
and 91f1de0 the loopgain bench learned to stop after the low end of the vc window when the pump has no
gain there (its fault run), the ILFD bench's push run moved to `make ilfd-push`, and the vco bench
steps its bands through one transient. The same history holds a run of 6b875f6 that took 1 h 22 min
and 329.3 CPU-minutes on another host, and the design review ran d6ddb5a in 27 min and 104.3
CPU-minutes on a third, so hosts differ about threefold and each figure here is this host's. The same
work also costs 10 to 20 % more CPU when more runs share the machine. On a 2-core machine the 179.4
CPU-minutes of 0d3ce61 come to at least 90 minutes of wall time.

The ngspice CPU of each run in the clean-clone run of 91f1de0 (sum of "CPU time of this run" over
its decks), 185.1 minutes in all:

| bench | CPU a run (minutes) | what runs |
|---|---|---|
| coil | under 0.1 | coil deck |
| vco | 3.30 to 3.48 (six runs) | the 16 bands in one transient, the lock band's deck and the raised-supply deck, at each corner and temperature end |
| bands | 1.78 to 1.81 | one transient through the 16 band codes |
| ilfd | 6.18 to 6.57 | the trim run and the edge trials |
| loopgain | 5.76 to 6.36 | the reference run, the oscillator fits at both temperature ends, the detector at both ends of the vc window, the filter sweeps |
| model | 4.94 to 5.27 | the reference run, the oscillator fit, the detector at mid-window, the filter, the helper's zone sweep, the ILFD's free-running and injected runs, and the 45 us cold start (11 to 12.5 CPU-s) |
| logic | 1.81 (one run) | the nine cases of the model with the logic through d_cosim |
| loop | 28.43 to 29.30 | at typ (CPU-s): reference 37, vco fit 143, detector 96, settle_null 30, ilfd fit 87, trim 190, null runs 124, settle 419 (410 and 528 at fast and slow), lock runs 571, filter and model under 1, helper 7 |
| fault vco-band-weights | 4.87 over its three corners | the bands bench on the patched oscillator |
| fault fault-circuit-model | 11.53 over its three corners | the loopgain bench on the miswired top level, which stops after the low end of the vc window |
| fault fault-logic | 1.85 | the logic bench on the patched RTL |

The pfd, divider and refbuf benches, which no row reads, took about 1, 2 and 3.3 CPU-minutes a corner
when run by hand on an idle machine of another host.
