# Lock runs at fast do not correct

## Failure

At fast (ff, 1.26 V, -40 C, schematic) both lock runs count the right harmonic (31.99607 and
31.99638) and divide by two, but the half-difference response grows from 3.98 to 4.18 ps over the ten
reference cycles, so correction reads -1. Both runs start where the bench aims them, 4.6 ps late and
3.3 ps early of the detector's null at -12.6 ps, and both drift about 4.7 ps later over the window,
which is the oscillator running about 1 MHz below 8.0 GHz although the trim left it 0.07 MHz below.
At typ the same runs move the response from 3.93 to 3.21 ps.

## Cause

Not found yet. The detector run at fast gives a stable null with 0.155 uA/rad and a pump offset of
-131.6 nA, and the settling run around the model oscillator settles (0.259 %), so the pump has the
right sign against the model oscillator. What differs in the whole top level is the real tank, the
pump turning on at 4 ns into a filter that was held until 3 ns, and the tank's coupling onto vt
through the varactors, which puts about 25 mV of ripple on vt at the sampling edges.

## Attempts

None yet. The figures above are from the loop bench at fast, run by hand with the reference path
started settled (`doc/notes/loop-reference-start.md`).
