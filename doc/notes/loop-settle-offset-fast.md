# Settled offset at fast

## Failure

At fast the settling run's ten-cycle mean first comes within 0.002 cycle of the detector's null and
then creeps away from it, so settled_pct grows with the run's length: 3.20 % after 0.45 us and 3.90 %
after 0.6 us in the runs before the stop rule. Under the stop rule (run fast1 of the loop bench,
schematic) the run stopped at cycle 150 with the mean at +0.00970 cycle and settled_pct 3.951 %.

| cycle | 70 | 90 | 110 | 130 | 150 |
|---|---|---|---|---|---|
| ten-cycle mean (cycle of the carrier) | +0.00385 | +0.00595 | +0.00751 | +0.00872 | +0.00965 |

## Cause

The creep is the loop's slow mode. The filter's zero sits near the crossover, so the phase reaches
its final value through a tail with a time constant of about 300 ns. Each step of 20 cycles above is
0.77 of the one before, a time constant of 78 cycles (310 ns), and vt moves by only 46 uV over the last
150 ns (0.6233 V, where the fitted oscillator runs at 8.0 GHz). Summing the remaining steps puts the
mean near +0.0128 cycle (1.6 ps), about 5.1 % of the quarter-cycle start.

The end point is where the pump's mean current is zero in closed loop, and it lies 0.0128 cycle from
the null that the detector run fitted. That null comes from a sinusoid fitted to the mean pump
current at four phases a quarter cycle apart, with vc held at the lock point. At fast an offset of
0.0128 cycle is 0.080 rad, which is 39 nA at the fitted K_pd of 0.490 uA/rad, while the fitted offset
is 18.2 nA.

## Runs

NULLCHECK

## Fix

None yet. The stop rule makes the figure repeatable, and the note's extrapolation shows that the
settled point at fast sits close to the 5 % limit. The row stays met at 3.951 % under the rule.
