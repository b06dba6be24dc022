# Oscillator start-up at slow and cold

The vco bench fails at the slow corner at -40 C (ss, 1.14 V, wcs). The run that failed is the
schematic of the current cell, with the loads and fixtures of the vco bench. In band 1 the oscillator
does not start at vt = 0.3 V or at mid-window (0.57 V): the start-up kick dies away and the bench
stops with "period not settled". At 0.84 V it starts and holds 0.88 V of differential amplitude.
The slow corner at 125 C and the typical and fast corners start in every band.

The cause is the DC stack. Before the oscillation builds up, one NMOS V_GS and one PMOS V_SG sit in
series under the tail, and at ss and -40 C they add up to more than the supply. The operating point
shows vtail at 1.121 V against 1.14 V, so the tail PMOS is a closed switch and the core carries
0.44 mA instead of 2 mA. In oscillation the swing lowers both gate-source drops, which is why a
running oscillator keeps going. The varactor gate sits at the DC vtail during start-up, so at low vt
it is in its lossy, partly inverted region just when the core has the least gain.

| attempt | change | slow, -40 C |
|---|---|---|
| 1 | 40 um NMOS and 120 um PMOS pair, varactor gate biased from vtail | no start at vt = 0.3 V and 0.57 V in band 1 |

Fixes still to try are a wider core (start-up gain grows with width in weak inversion, at the cost
of tank capacitance), a start-up path that pulls the varactor gates out of the lossy region until the
swing is up, and a lower tail drop by a larger tail device or a shorter tail length.
