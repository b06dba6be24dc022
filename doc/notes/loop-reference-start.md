# Loop locked half a cycle away from the detector's null

## Failure

The first settling run, with bias, refbuf, sspd and lpf as transistors around the model oscillator,
settled to a lock point about 0.46 cycle from the one we started it a quarter cycle away from. Held at
a fixed oscillator phase, the pump current also kept changing over 100 ns instead of settling.

## Cause

The reference source started at its low level, so the operating point charged refbuf's input coupling
capacitor for a DC input of -0.4 V at the pin. Once the square wave ran, the self-biased first stage
recentred with a time constant of about 40 ns (40 kohm feedback, 1 pF coupling), and the slicing point
moved the clock edges by tens of ps over hundreds of ns. The sampling instant walked away under the
loop while it settled.

## Fix

Every bench source of the reference now starts at its mean level: a step source in series with the
pulse cancels its low level until the first edge. With that, the pump current at a fixed phase moved by
under 10 nA over 100 ns. We also stopped guessing the null from the ck edge: the loop bench measures the
pump current at four oscillator phases and fits the stable null (the `detector` run).
