# Loop bandwidth and peaking from the fitted loop

## What the loopgain bench finds

The loopgain bench fits the sampled loop at the corner (oscillator tuning curve, detector, filter)
and evaluates its closed-loop jitter transfer at the lock point, at the two neighbouring bands' lock
points and across temperature. No corner meets all of the 3 to 6 MHz bandwidth rows and the 1.5 dB
peaking row. The figures come from runs by hand of `signoff sim signoff/kerfclk.toml loopgain` on this
host (model fitted to the schematic), listed in the README under The loopgain bench:

| corner | lock point: band, vt, K_v, K_pd | bw at the lock point | bw over the points | worst peaking |
|---|---|---|---|---|
| typ | 8, 0.613 V, 494 MHz/V, 0.484 uA/rad | 6.95 MHz | 1.44 to 10.2 MHz | 2.02 dB (band 9) |
| slow | 4, 0.532 V, 994 MHz/V, 0.428 uA/rad | 11.3 MHz | 7.48 to 11.3 MHz | 2.95 dB (band 4) |
| fast | 12, 0.698 V, 270 MHz/V, 0.523 uA/rad | 3.58 MHz | 3.58 to 9.61 MHz | 1.24 dB (band 12) |

## Cause

The filter is the plan's (R = 19.9 kohm, C1 = 21.0 pF, C2 = 0.47 pF at typ, from the AC fit of the
lpf cell with its wires), so the spread comes from K_pd K_v. K_pd is 0.43 to 0.53 uA/rad against the
plan's 0.375 (sspd-gain), and K_v is the larger part. The varactor's C-V step is close to a tanh about
0.2 V wide, so the slope at the lock point depends on where 8.0 GHz falls on the step:

- at typ, band 7 locks at 0.52 V on the steep part (775 MHz/V) and band 9 at 0.83 V near the top of
  the step (102 MHz/V), so the neighbours span 1.44 to 10.2 MHz,
- at slow and 125 C the step sits lower and the lock band itself tunes 994 MHz/V,
- at fast the lock band sits near the top of the step at -40 C (270 MHz/V), and band 10, which the
  search finds at 125 C, tunes 716 MHz/V once the part is taken to -40 C.

The lowest K_pd K_v gives the worst peaking at typ, because the crossover then falls toward the zero
at f_c/8. At slow the highest gives it, because the crossover rises toward the second pole. This is
the spread that vco-kv-spread records, carried through to the loop.

The cubic law that the model first took missed the tuning curve by 24 to 50 MHz and got K_v wrong by
up to three times at these lock points, so the bench takes K_v from the measured curve. The model now
takes three tanh varactor groups instead (`doc/notes/model-tank-law.md`). The sinusoid fit
of the pump current understates the slope at the lock point, because the characteristic clips (a
residual of 80 to 85 nA on a 485 nA swing at typ). The secant through the two cycles either side of the
null is 0.60 / 0.61 uA/rad at typ and 0.50 / 0.51 at slow, and the bench prints each point's bandwidth
with it too. At typ and vc = 0.3 V a fit up to the third harmonic through the sweep's cycles and those
of the detector bench's four held phases puts the slope at the null at 0.66 uA/rad, against 0.483 from
the sinusoid over the sweep, and the loop bench's transistor null gave 0.770 around the whole top level.
The rows read the sinusoid's figure, so the bandwidths above are if anything low.

## Attempts

Three changes were tried on the fitted loop, each over the twelve points that the loopgain bench
evaluated at the three corners, with `model/bandwidth_study.py` (which writes this table from the
bench's printed points and filters, model fitted to the schematic):

| attempt | points inside 3 to 6 MHz and 1.5 dB | bw (MHz) | worst peaking (dB) |
|---|---|---|---|
| as built | 2 of 12 | 1.44 to 11.30 | 2.95 |
| 1: K_pd 0.375 uA/rad, the plan's | 3 of 12 | 1.17 to 10.34 | 2.45 |
| 2: K_pd 0.375 uA/rad, R x0.8, C1 and C2 x1.25 | 5 of 12 | 0.98 to 9.08 | 2.74 |
| 3: best of K_pd 0.1 to 0.6 uA/rad and R x0.5 to x2: K_pd 0.120 uA/rad, R x1.60 | 7 of 12 | 0.71 to 5.86 | 3.75 |

Attempt 1 is the pump's mirror ratio set for the plan's K_pd. Attempt 2 moves the filter toward the
lower bandwidths as well. Attempt 3 is the best that any single K_pd and filter scaling in those ranges
reaches, and it still leaves five points outside, with the typ band 9 point at 0.71 MHz and 3.75 dB. K_v
at these points runs from 102 to 994 MHz/V, close to ten to one, while 3 to 6 MHz with under 1.5 dB
allows a loop-gain product within about 0.8 to 1.25 of nominal (design review finding 3). No setting of
the pump or the filter can therefore meet the three rows at every point, and the rows stay pending
until the varactor holds K_v within 15 % across the window. We think that belongs to the oscillator's
redesign rather than to the pump, so no cell was changed here.

## Fixes

No cell was changed. The way out is the one that vco-kv-spread and sspd-gain already name: K_v held
within 15 % across the window by varactor groups whose steps are spread over it, and K_pd back to
0.375 uA/rad in the top level's loads (R16).
