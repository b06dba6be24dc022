# Lock runs drift together

## Failure

With the repaired blocks, both ten-cycle lock runs drift the same way, so the half-difference
response is clean (correction passes) while the harmonic of the early run falls below 31.995. The
common part of the two error sequences moves by 4 to 7 ps over the ten cycles, and vt rises by 4 to
6 mV in both runs although they start 4 ps either side of the detector's null.

| run | corner | harmonic, late / early | common error, first / last cycle | notes |
|---|---|---|---|---|
| typ2 | typ | 31.99824 / 31.99525 | -31.99 / -27.93 ps | first-cut sspd and ILFD, K_pd 0.163 uA/rad |
| typ3 | typ | 31.99694 / 31.99181 | | repaired sspd (K_pd 0.356 uA/rad), first-cut ILFD: division 2.00089 |
| fast4 | fast | 31.99700 / 31.99224 | -18.14 / -11.43 ps | repaired blocks; trim ended at 8.000160 GHz |

All from the loop bench on schematics.

## Cause

The lock runs measure the state they start from as much as the loop. Each run restarts the whole top
level from the warm run's means, so the tank builds its swing up from rest again. The build-up kicks
the oscillator's slow nodes, and they creep back over the whole window. With the pump off, the typ
lock deck ran at 8.0017 GHz over 5 to 9 ns and 7.9965 GHz at 45 to 49 ns (8.7 ps over the window,
harmonic 31.993 on its own), while vpg (about 10 pF) rose from 0.1164 to 0.1233 V and vtail from 0.898
to 0.913 V. The null itself is right: a loop fitted to the half-difference response and driven by the
pump-off drift predicts 7.5 ps of the observed 7.8 ps.

## What the bench does now

A pump-off run (`lock_off`) from the lock runs' state, with the same reference placement and window,
shows what the start alone moves the phase. Its 1 ps gate stops the bench before the lock runs. The
start that meets it is described at the end of this note (attempt 14).

## Attempts

All at typ on schematics, from the loop bench's fits of the same commit (band 9, vt for 8.0 GHz
0.5978 V, ILFD code 3), trim ending at vt 0.5931 V held, 7.99999 GHz over 8 to 12 ns. Frequencies are
over 2 ns windows of pump-off runs.

| attempt | start of each run | frequency, early / late in the run | drift |
|---|---|---|---|
| 1 | warm means, vpg, vvar and the tail mirror's gate held at their warm levels for 3 ns | 8.0018 GHz at 4 to 8 ns, 7.9961 GHz at 44 to 48 ns | 10.6 ps over the window, harmonic 31.9915 |
| 2 | as 1, and every coil node at the tank's common mode with its swing | 8.0049 GHz at 2 to 4 ns, 7.9979 GHz at 18 to 20 ns | 8.850 ps over the window in the loop bench's own lock_off run (typ1), harmonic 31.99290 |
| 3 | as 2, and each oscillator node moved by what it missed of its warm level just after the build-up (varactor gates 7 to 9 mV) | 8.0005 GHz at 4 to 6 ns, 7.9974 GHz at 18 to 20 ns | |
| 4 | every node and coil current at one instant of the warm run, with uic | 8.137 GHz and 1.03 V of tank amplitude in the first ns, 8.054 GHz at 8 to 9 ns | |
| 5 | ngspice's own snapshot (snsave at 20.05 ns of the warm run, snload and resume) | ngspice stops with a segmentation fault on resume | |

In attempt 1 the holds made no difference to the drift. In attempt 2 the varactor gates (net5 and
net6 of the vco, 5 kohm onto about 1.5 pF) start 8 mV under their warm level once the swing has built
and relax back with about 8 ns, which alone accounts for most of the fall. Attempt 3 removes that part,
but the tank's amplitude (0.682 to 0.695 V), vtail (0.899 to 0.906 V) and vpg (0.1150 to 0.1173 V)
keep rising over the first 20 ns. The warm run itself is not settled either: its amplitude rose from
0.680 to 0.687 V over its last 4 ns. In attempt 4, .ic cannot reach the transistors' inner nodes (the
kit's PSP devices name them with upper-case suffixes, which the netlist parser folds to lower case),
so they start at 0 V and the oscillator leaves its state at once.

The loop bench now runs attempt 2. In run typ1 its lock_off errors were -29.09, -29.57, -29.65,
-28.94, -28.35, -27.17, -26.20, -24.70, -23.45, -21.70 and -20.24 ps: flat for two cycles, then the
tank falls later and later as its frequency sinks, much as the old restart did. The lock runs themselves read harmonic 31.99676 (late)
and 31.99140 (early), so the drift still costs the early run its row, while the half-difference
response (3.873 falling to 0.530 ps) corrects. At fast the pump-off run moved 12.235 ps (run fast1).

## Later attempts (kept on a work branch, not in the design)

Runs from scripts outside the bench that reuse the loop bench's fits of the clean-clone run of 7c03252
(schematic). The lock runs go on from one instant of the trimmed run (every node voltage and coil
current), with vpg and vvar held at their operating point and the means of the 17 resistor-fed coupled
gates held at their bias levels in every whole-top run. The trim then reaches 0.1 MHz in two steps at
every corner, but the pump-off drift is still over the 1 ps gate.

| attempt | change | pump-off drift over the window, typ / slow / fast |
|---|---|---|
| 6 | vt free from the start of the lock run | 3.83 / 9.21 / 0.32 ps |
| 7 | vt held for the first 0.3 ns | 3.93 / 14.58 / 1.59 ps |
| 8 | reference not moved to the null (shift 0) | 3.23 / 15.31 / not run |
| 9 | vt held for the first 1 ns, or 3 ns | typ 2.83 ps (3 ns); slow 15.36 ps (1 ns), 20.53 ps (3 ns) |

The drift is a steady frequency offset that appears once vt is free; at slow vt falls 5 to 10 mV
within a nanosecond of its release, while the trim's clamp carries under 1 uA. The cause is not
isolated yet.

## The cause, and the start that meets the gate

Two faults in the start made the drift, and both are mended in the bench.

The lock runs were held at the instant's value of vt rather than the trimmed level. vt carries the
varactors' 8 GHz ripple, so at slow the instant read 0.5647 V against a trimmed 0.5697 V. Only vc, vt
and nc1 were set to it, while the cap_cmim plates behind them kept the trimmed level, so vt walked
back up to it over about 40 ns. The lock runs now take the trimmed vt, and every node of the filter
moves by the change in level and keeps its ripple.

The restart itself kicks vt up by about 7 mV within 60 ps, even from a consistent instant. The
varactors run in the kit's RF mode, whose device states the operating point sets afresh, so we take
the kick to come from there (this was not isolated further). A 100 ohm clamp on vt takes the kick but
also flattens vt's ripple, so the tank's amplitude and frequency change when it lets go. The bench
now holds only vt's mean, through 100 nH and 630 ohm (critically damped on vt's 1 pF, and 5 kohm
at 8 GHz), in the trim runs and for the first 2 ns of every lock run. The pump comes on at 2.2 ns.

| attempt | change | pump-off drift, typ / slow / fast |
|---|---|---|
| 10 | lock runs at the trimmed vt, every filter plate at that level | 3.10 / 0.88 / 0.20 ps |
| 11 | as 10 with vt left free under the clamp (vc and nc1 held) | 5.90 / 3.80 / 0.25 ps |
| 12 | as 11 with the filter's nodes moved by the trim step, keeping their ripple | 5.39 / 6.56 / 0.46 ps |
| 13 | as 12 with the mean holds' inductors starting without current | 5.96 / 3.67 / 0.66 ps |
| 14 | as 13 with vt's mean held through 100 nH and 630 ohm for 2 ns | 0.28 / 0.70 / 0.72 ps |

Attempts 10 to 14 are runs by hand of the bench's own trim and lock runs on the fits of the
clean-clone run of 7c03252 (schematic). Attempt 14 also reads division 2.00002, 2.00000 and 2.00000
with the pump off, and the lock runs read harmonic 32.00187 / 31.99587 (late / early) at typ,
32.00281 / 31.99638 at slow and 32.00383 / 31.99837 at fast. The pump-off run is the bench's gate
again: a run that moves 1 ps or more stops the bench with the figure.

## The transistor loop's own null

A pump-off gate cannot see a start that is off the loop's null, and the lock runs started at the null
of the four-phase fit around the model oscillator. With the pump on from there, the slow tank drifted
+0.02 to +2.73 ps over the window and still moved 0.33 ps a cycle. The bench now finds the null on the
whole top level. Two null runs go on from the trimmed instant with the filter held at the trimmed vt
and the pump on, 2.5 ps either side of the fit's null, and a straight line through the mean pump
current of their six whole cycles gives the null. The settling run and the lock runs start there, and
a pump-on run from it (lock_null) replaces the pump-off run as the gate at 1 ps.

The first runs of this, by hand at typ on the bench's own steps (the three-phase detector fit, the
trim and the null runs, schematic), put the null 2.32 ps later than the fit's (-29.17 against
-26.85 ps from ck's falling edge), with a slope of 0.77 uA/rad against the fitted 0.475. The pump's
current rose by about 10 to 15 nA over the three cycles of each null run as its hold settled. From
that null, lock_null moved 0.887 ps over the window, mostly in its first three cycles, and then held
within 0.35 ps about -28.4 ps, so the null runs read the loop's own null to about 0.7 ps.
The lock rows at every corner come from the bench's runs in the README's results table.
