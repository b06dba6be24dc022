# Settled offset at fast

## Failure

At fast the settling run's ten-cycle mean first comes within 0.002 cycle of the detector's null and
then creeps away from it, so settled_pct grows with the run's length: 3.20 % after 0.45 us and 3.90 %
after 0.6 us in the runs before the stop rule. Under the stop rule (run fast1 of the loop bench,
schematic) the run stopped at cycle 150 with the mean at +0.00970 cycle and settled_pct 3.951 %.

| cycle | 70 | 90 | 110 | 130 | 150 |
|---|---|---|---|---|---|
| ten-cycle mean (cycle of the carrier) | +0.00390 | +0.00600 | +0.00756 | +0.00877 | +0.00970 |

## Cause

The creep is the loop's slow mode. The filter's zero sits near the crossover, so the phase reaches
its final value through a tail with a time constant of about 300 ns. Each step of 20 cycles above is
0.77 of the one before, a time constant of 78 cycles (310 ns), and vt moves by only 46 uV over the last
150 ns (0.6233 V, where the fitted oscillator runs at 8.0 GHz). Summing the remaining steps puts the
mean near +0.0128 cycle (1.6 ps), about 5.1 % of the quarter-cycle start.

The loop settles where the pump's mean current is zero, and that is not where the detector run puts
the null. The detector run fits a sinusoid to the mean pump current at four phases a quarter cycle
apart, with vc held at the lock point, and takes its falling zero. Near the null the real
characteristic is about twice as steep as that sinusoid (0.90 uA/rad against the fitted K_pd of
0.490 uA/rad), so it is far from a sinusoid, and four points a quarter cycle apart cannot see that.
Held at the fitted null, the pump still delivers +78 nA.

## Runs

The same detector deck at fast (vc held at 0.62331 V, where the settling run ended), at phases near
the fitted null, from the fits of run fast1 (schematic around the model oscillator, 205 CPU-s):

| phase from the fitted null (cycle) | -0.010 | 0 | +0.010 | +0.020 |
|---|---|---|---|---|
| mean pump current (nA) | +132.55 | +78.36 | +21.34 | -36.69 |

A straight line through them crosses zero at +0.0137 cycle, against the +0.0128 cycle that the
settling run is heading for. So the offset at fast is an error of the null, not of the loop, and the
settled point is right. The detector run at typ was not checked the same way.

## Fix

None yet. settled_pct is measured from a null that is about 0.014 cycle (5.5 % of the start) off at
fast, so the figure reads the fit's error. A null found by bisection on the mean pump current near
the fitted one (two or three more detector runs of about 50 CPU-s each) would remove it. The row stays
met at 3.951 % under the stop rule.
The lock runs take their reference placement from the same fitted null, so at fast they start about
1.7 ps from where the loop would settle.
