# Oscillator frequency moves with the time step

## Failure

The first loop ran every deck at reltol 1e-4. Its whole-top runs took an average step of 1.37 ps
against the 2.5 ps maximum and about 14 CPU-s a simulated ns, so one corner's loop bench needed
35 CPU-minutes. The step also changed with activity in the circuit (sampling edges, the pump
turning on), and the frequency of the oscillator changed with it.

## Cause

The trapezoidal rule shortens the phase advance of an LC tank by about (w h)^2 / 12 per step of
length h. At 8.0 GHz that is -10 MHz at h = 2.5 ps and -3 MHz at 1.37 ps, so a run whose step
wanders between the two moves the oscillator by several MHz, more than the 1.25 MHz that the
harmonic row allows. The same trim run at vt = 0.52264 V gave 8.00265 GHz at reltol 1e-4
(164 CPU-s) and 7.99456 GHz at reltol 1e-3 (106 CPU-s), whole top level, typ, schematic.

## Fix

Every deck of the loop bench now runs at reltol 1e-3, where the step stays pinned at the 2.5 ps
maximum, so the tank sees the same numerical shift in the fits, the trim and the lock runs. The
trim measures the frequency in the same kind of deck as the lock runs, so the shift drops out of
the harmonic. The absolute frequencies in the fits read about 10 MHz low, which the band choice and
the trim absorb.
