# ILFD output swing and supply pushing

The ILFD bench now prints the differential swing at outp and outn into the ADC clock input
(`out_swing_v`, row adc_clock_swing, at least 0.12 V) and the ILFD's supply pushing at 20 MHz
(`ilfd_push_pct_v`). The README's ILFD bench section describes how both are read. The swing misses at
slow and the pushing at typ and fast. The ILFD cell was not changed in this work, so no attempt at a
fix is recorded here and both stay pending.

The repaired core (ilfd slow collapse note) has since met the swing at every corner (0.351, 0.253 and
0.426 V in the clean-clone run of 6b875f6), while the pushing still misses (2.0 to 2.9 %/V).

The first loop-bench run with the copied dummy stopped at its first sampling run, because the
sampling runs had no role for the dummy's cap_cmim and rppd at the top level. They now leave them out
with vco_buf, and a test checks that every top-level cell has a role.

## Figures

Every figure is from the ILFD bench at one corner, schematic, by `signoff sim signoff/kerfclk.toml
ilfd --corner C --out DIR -j 1` on this branch. CPU is the sum of the bench's ngspice runs on a
machine shared with other jobs. The typ and fast runs were repeated after the row was added
(`/work/runs/ilfdout/c_typ` and `c_fast`) and gave the same figures, with adc_clock_swing met at both.
Their CPU was 13.4 and 15.7 minutes, the push runs 1.8 and 1.7, on a busier machine. At slow the bench
fails after printing the swing, so signoff counts the row there as not measured.

| figure | typ | slow | fast |
|---|---|---|---|
| run folder | `/work/runs/ilfdout/b_typ` | `/work/runs/ilfdout/c_slow` | `/work/runs/ilfdout/b_fast` |
| trimmed code | 3 | none, swing read at code 1 | 5 |
| out_swing_v, V | 0.276 | 0.005 | 0.402 |
| inj and injd peak, V | 0.294 and 0.290 | 0.218 and 0.219 | 0.319 and 0.308 |
| phase at dp and dn, rad/V | 3.38 | | 2.71 |
| phase at outp and outn, rad/V | 3.25 | | 2.60 |
| ilfd_push_pct_v, %/V | 8.73 | | 10.04 |
| push run CPU, minutes | 1.6 | | 1.3 |
| bench CPU, minutes | 9.3 | 4.4 | 11.0 |

## The row's level

The ADC's clock receiver is not part of this IP, so we take it to be a CML stage like cml_buf. A
deck of nine cml_buf copies, each driven at 4 GHz by a differential sine from ideal sources and loaded
as outp and outn are (47 fF of wire and 100 fF of cap_cmim a side), gave its large-signal gain
(`/work/runs/ilfdout/receiver/rx_C.sp`, schematic, a few CPU-seconds each):

| input, V differential peak | 0.04 | 0.10 | 0.15 | 0.20 | 0.30 | 0.40 |
|---|---|---|---|---|---|---|
| output at typ, V | 0.040 | 0.100 | 0.150 | 0.199 | 0.293 | 0.382 |
| output at slow, V | 0.033 | 0.082 | 0.122 | 0.162 | 0.239 | 0.312 |

The stage stays linear up to about 0.3 V, so it never limits at the swings we have, and at slow it
passes 0.82 of its input. For the receiver to hand on the 0.1 V at which our CML stages switch cleanly,
its input needs 0.1 / 0.82 = 0.12 V, which is the row's minimum. At that swing the kT/C noise of the
100 fF load at 125 C, 0.33 mV rms differential, moves the crossing of a 4 GHz sine by 0.11 ps.

## The swing at slow

At slow the core collapses under injection at every code. In the trim run the drains swing 0.16 V
differential 2 ns after the start and 0.007 V by 20 ns, while the ILFD draws 2.13 mA, the tap sits at
0.110 V and the switch gates at 0.416 V. The output then carries no clock, and the bench reads 0.005 V
at the code that drifts least. The committed revision 9868a9d, with the former dummy on injd, gives
the same collapse in the same bench (`/work/runs/ilfdout/base_slow`, 3.9 CPU-minutes), so the new
dummy does not cause it. The 0.092 V that the corners work's review read at slow came from a
single-cell run of an earlier revision, where the core still held 0.115 V at its drains.

The cause is the one the review gives for the slow core (too little excess gain, with the core pMOS
near full V_SG and the tank heavily loaded). The fix is the cell's, not the bench's.

The ILFD slow collapse note traces the collapse to the switches' loss under injection against a core
whose wide gate-drain varactor loaded the tank, and gives the repair, with 0.253 V at slow.

## Pushing

At typ the output phase moves 33.8 mrad for 10 mV of ripple, and in phase with it, so a rising supply
advances the output. Adler's conversion with the trimmed code's edges gives 8.7 %/V at typ and
10.0 %/V at fast, six to seven times the 1.5 %/V of the ILFD's supply budget. In the typ push run the
20 MHz component per volt of supply is 0.053 V/V at the tap, 0.09 V/V at the drains' common mode and
10.9 mA/V in the current of the ILFD and cml_buf together. The tap is held to vss by the bias cell's
Ctap, so the core pMOS see nearly the whole ripple as V_SG, and their current and the tank's
capacitance follow the supply. Holding V_SG at 20 MHz needs the tap decoupled to vdd inside the cell,
which changes the ILFD itself.

The phase at outp and outn moves 4 % less than at the drains, so cml_buf adds nothing visible on top.

## The lock decision under ripple

The first push run at typ stopped the bench: the step decision counted 0.52 ps of drift in a 3 ns
window, which was the ripple's own phase motion and not a slip. The push run now decides lock over
the whole ripple cycle from the fit (the slope, the residual that a slip would leave and the swing),
with its own known-answer tests.

## What the new injection dummy moves

The dummy on injd is now a copy of the ILFD's injection input (see the README's ILFD bench section).
The ILFD bench was run at the committed revision 9868a9d with the former dummy, two 16u gates, from a
copy of the tree (`/work/runs/ilfdout/base_C`), and the figures below compare it with this branch.

| figure | typ, former / new | fast, former / new |
|---|---|---|
| codes locked at 8.0 GHz in the trim | 2 to 5 / 2 to 5 | 3 to 7 / 4 to 7 |
| trimmed code | 3 / 3 | 5 / 5 |
| below_pct, above_pct | 1.50, 3.00 / 1.50, 3.50 | 3.00, 5.50 / 2.00, 6.00 |
| drain swing (dp alone), V | 0.152 / 0.140 | 0.204 / 0.192 |
| tap, V | 0.158 / 0.166 | 0.206 / 0.212 |
| ILFD current, mA | 3.00 / 2.92 | 4.37 / 4.28 |
| switch gates' mean (ig), V | 0.404 / 0.436 | 0.404 / 0.448 |
| bench CPU, minutes | 9.1 / 9.3 | 10.5 / 11.0 |

The buffer's outputs now swing within 1.4 % of each other at typ (inj 0.294 V, injd 0.290 V), 0.5 %
at slow and 3.5 % at fast. The ILFD moves because of vig, not because of the buffer. vig comes from a
5 uA diode in the bias cell with no capacitor on it, and each injection input reaches it through its
5 kohm resistor. With the ILFD alone on vig, the diode rectified the 8 GHz current and sat 32 mV low
at typ and 44 mV low at fast. The dummy's input carries the opposite phase, the two currents cancel on
vig, and the switch gates now sit where the bias cell alone puts vig (0.436 V at typ and 0.448 V at
fast in an operating point of the bias cell, `/work/runs/ilfdout/receiver/vig_C.sp`). The switches
then conduct a little more, so the tap rises and the swing falls by 6 to 8 %. At typ the upper edge
moves from 3.0 to 3.5 %, and at fast the lower edge from 3.0 to 2.0 %, which meets ilfd_lock_below
with no margin, and code 3 no longer locks at 8.0 GHz. The same cancellation holds in the top level,
which has the same connections. At slow the core collapses with either dummy.

The dummy also reaches the loop bench, through the oscillator fit (its copy on inj stands for the
ILFD's input on the injection buffer), the ILFD preset and the lock runs. The loop bench was not run
here, so its figures (the oscillator fit's band and K_v, the preset code, lock_division, power) are
not known with the new dummy.
