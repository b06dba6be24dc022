# The model's step response started off frequency

## Cause

The loop bench's first comparison started the model at the trimmed vt, the level at which the
transistor top level runs at 8.0 GHz. The model's oscillator is the vco fit's f(vt), and that fit puts
8.0 GHz at a vt 11 to 17 mV away (0.5817 V against 0.5988 V at typ, 0.6765 V against 0.6621 V at
slow). Started at the trimmed vt, the model's tank ran about 7 to 10 MHz off, a phase walk of 3 to 4 ps
a reference cycle. Half the difference of the late and early runs cancels that walk only while the
detector is linear, and over ten cycles it is not, so the model's response lagged the transistors'.
The loop bench at ef11b89 (runs by hand on this host, model fitted to the schematic) gave
agree_pct = 30.67 at typ, 20.87 at slow and 14.83 at fast.

## Fix

The model starts at its own vt for 8.0 GHz, as the transistors start trimmed to theirs, and K_v is
taken there. The transistor runs fix K_pd (at the transistor null), the start step and the hold, and
the filter comes from the lpf cell's AC fit at the corner. Recomputed by hand from the same runs'
printed responses and fits, with f(vt) taken as a straight line through the fit's K_v:

| corner | agree_pct, trimmed vt | agree_pct, the model's own vt |
|---|---|---|
| typ | 30.67 | 5.0 (2.7 with the K_v at the trimmed vt) |
| slow | 20.87 | 7.5 |
| fast | 14.83 | 4.6 |

The clean-clone run names the figures that CI gives with the bench's own quadratic f(vt).
