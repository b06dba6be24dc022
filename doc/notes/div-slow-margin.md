# cml_div2 margin at slow

The helper chain divides the oscillator by four in two CML stages. The first stage sees 7.5 to
8.2 GHz from vco_buf and must still divide 9 GHz at slow (ss, 1.14 V, 125 C). The second stage and
the monitor divider see about 4 GHz. Both stages are now separate cells:

| cell | instances | sense | hold | tail | mA at 8 GHz (slow, typ, fast) |
|---|---|---|---|---|---|
| cml_div2_8g | xhdiv8g | 32u | 20u | 448u/0.5u | 2.92, 3.67, 4.36 |
| cml_div2 | xhdiv4g, xmdiv | 40u | 32u | 384u/0.5u | 2.65, 3.10, 3.64 |

Both use 32u clock pairs, 20 kohm gate bias from vcm, 0.6 pF coupling caps and about 346 ohm
loads. Each tail copies a local diode (4u/0.5u) that carries 10 uA taken from vbn through a pMOS
mirror. The diode has four times the W/L per current of the bias cell's reference, so the tails
stay in saturation with about 0.1 V across them.

## Cause

At slow the clock gates sit at vcm (0.744 V) and the clock pair needs about 0.62 V of V_GS, so the
tail node of the first cut settled at 0.12 V. The vbn tails (160u/1u) need about 0.2 V, so they
ran in triode and gave 1.17 mA a latch instead of 1.6 mA. With less current the output swing fell
to 0.11 V at 8 GHz and the second stage never started.

A single cell cannot serve both stages at the first cut's current. The 8 GHz stage locks only if
its own loop runs fast, which needs a weak hold pair. The 4 GHz stage sees a small input (about
0.15 V a side at slow) and only divides with a strong hold pair. With a weak hold pair it either
stays balanced or free-runs near 3 GHz.

## Results

Figures are from the divider bench (vco_buf driven by a 0.65 V differential tank stand-in through
200 ohm a side, both stages, tspc_div8 and tspc_div4 behind them, wire loads of the top level).
The sweep covers 3 to 12 GHz.

| corner | f_max_ghz | f_min_ghz | run |
|---|---|---|---|
| slow | 10.0 | 3.0 (bottom of the sweep) | /work/runs/div/slow1 |
| typ | 12.0 (top of the sweep) | 3.0 | /work/runs/div/typ1 |
| fast | 12.0 (top of the sweep) | 3.0 | /work/runs/div/fast1 |

The first cut in the same bench failed at 8 GHz at slow, and reached 9.5 GHz at typ and 10.5 GHz at
fast. The three instances draw 9.87 mA at typ against 9.51 mA for the first cut, so 0.43 mW more.

## Attempts

All attempts below ran through the helper chain at slow with a first-stage kick of 10 aC, unless
noted. "mA" is the first stage's supply current.

| attempt | 8 GHz | 9 GHz | 9.5 GHz | mA (slow) |
|---|---|---|---|---|
| first cut (tail 160u/1u from vbn) | second stage fails (1.24) | not run | not run | 2.44 |
| tail-less, clock gates from a local replica, sense 20u, hold 16u, clock 16u | second stage does not start, not even with a 10 fC kick | second stage does not start | not run | 2.98 |
| sense 20u, hold 16u, clock 24u, vbn tail | second stage does not start | second stage does not start | not run | 2.20 |
| local low-voltage tail, 40x the 40 uA diode (1.6 mA a latch) | divides | divides, first-stage swing 0.161 V | first stage fails (2.90) | 3.26, 4.13 at typ |
| as above, sense 32u, hold 24u | not run | second stage free-runs (1.44) | second stage free-runs | 3.22 |
| as above, sense 32u, hold 32u | not run | first stage fails (2.38) | first stage fails | 3.22 |
| as above, loads 2.1 um long (lower R) | not run | second stage fails (1.47) | first stage fails | 3.32 |
| as above, clock 40u | not run | first stage fails (2.66) | first stage fails | 3.43 |
| local tail at the first cut's current (32x) | fails (2.09 at 8.5 GHz) | first stage fails (2.60) | not run | 2.80, 3.23 at typ |
| split: first stage sense 32u, hold 20u; second stage hold 32u; 32x, 40 uA diode | divides | divides | divides | 2.78 |
| split with the 10 uA diode, 96x in both cells | divides | divides, swing 0.151 V | first stage fails (2.00 but 0.08 V) | 2.54, 3.08 at typ |
| split with the 10 uA diode, 112x in the first, 96x in the second (kept) | divides | divides, swing 0.204 V | divides | 2.86, 3.67 at typ |

The figures in brackets are division ratios. These runs are in /work/runs/div/scratch.

The monitor instance is driven by the ILFD's drains, not by vco_buf. The bench covers its frequency
through the second helper stage, whose input swing at 4 GHz is smaller than the ILFD's.

The loads of the 4 GHz cell were later lengthened to 3.0 um, because its hold pair lost its loop gain
with bcs passives (see the note "cml_div2 with bcs passives at ss").
