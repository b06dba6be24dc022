# The model's tank law against the measured varactor

## Cause

The model's oscillator took 1/f^2 as a cubic in vt. The varactor's C-V step is close to a tanh about
0.2 V wide, so the cubic missed the oscillator fit's points by 24 to 50 MHz and got K_v wrong by up to
three times at the lock points (335 MHz/V at typ band 9 where the measured curve gives 102). Those
figures come from the loopgain bench's runs by hand on this host (model fitted to the schematic).

## Fix

The law is now a sum of three tanh groups of one common width, fitted with the band weights to the
points that the oscillator fit measures. The tune sweep takes sixteen values of vt, 0.05 vdd apart
inside the window, and rises from 0. Every figure below comes from model bench runs by hand on this
host (schematic, the law fitted at the corner's own temperature).

| corner | law's worst error, all points / tune points | K_v at the lock band: law, measured curve | lock band and vt |
|---|---|---|---|
| typ | 6.42 / 2.41 MHz | 546.6, 530.1 MHz/V (+3.1 %) | 8, 0.624 V |
| slow | 6.13 / 3.94 MHz | 915.7, 864.5 MHz/V (+5.9 %) | 4, 0.539 V |
| fast | 3.92 / 3.92 MHz | 592.7, 539.2 MHz/V (+9.9 %) | 11, 0.571 V |

The typ and slow runs were at commit 65daac1 and the fast run at 24fcfb9, with the same benches, and
the cold start with the logic locked at 36.178 us in each. At fast the measured curve now puts band 11
nearest 8.0 GHz at mid-window, where the sweep that started at mid-window put band 12. At
the neighbouring bands' lock points, refitted offline from the printed points, the law's K_v is within
11 % of the measured curve's (typ bands 7 and 9, slow bands 3 and 5).

## Attempts

1. Three groups of one width with the sweep starting at mid-window, as the cubic's sweep did. The law
   met every point within 2.43 MHz at typ and 2.00 MHz at slow, but its K_v at typ band 8 was 547.6
   MHz/V against 471.1 from the measured curve (+16 %). The mid-window point had settled 16 ns from the
   start while each later point lags its step, so the measured curve itself bent at mid-window.
2. A width for each group, refitted offline to the same points. The error stays about the same (2.41
   and 1.81 MHz) and K_v at typ band 8 is still +14.6 %. On the points of attempt 3 it puts typ band 9
   at +22.5 %, against +10.9 % with one width.
3. The sweep rising from 0, kept. A point of the sweep now reads 8 MHz below the same band held at
   mid-window from the start (7.9848 against 7.9929 GHz at typ), which is the 6.4 MHz worst error
   above. The tune points alone stay within 2.4 MHz at typ.
4. TUNE_DWELL of 12 ns instead of 6 ns, in the oscillator fit run alone. The mid-window point of the
   sweep rose by only 1.2 MHz while the fit took 145 CPU-s instead of 93, so the lag has a tail much
   longer than 4.4 ns, and the dwell was left at 6 ns.

The lag is the cell's own slow settling after a step of vt (its amplitude rises from 0.52 to 0.81 V
over the sweep at typ). Holding each point longer would remove it, at about 6 CPU-s a point for every
10 ns of dwell.
