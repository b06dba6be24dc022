# Oscillator varactor bias and bank scaling

## Varactor on the tank

The first cut put the sg13_lv_nmos varactor gates straight on tp and tn, with drain and source on vt.
The tank then sits at about 0.58 V, one NMOS V_GS, and with the bulk on vss the threshold rises with
vt. The varactor only inverted for vt below about 0.5 V, so the tuning gain was bunched at the bottom
of the window. In the vco bench at typ (schematic, hand netlist of the first sizing) band 8 moved
179 MHz from 0.3 V to 0.6 V and 14 MHz from 0.6 V to 0.9 V, and the oscillator nearly stopped at
0.3 V in the high codes (0.01 to 0.04 V of amplitude) because the half-inverted channel is lossy.

We now couple each varactor gate to its tank node through a 0.8 pF cap_cmim and bias the gate from
vtail through 5 kohm of rppd. vtail is the top of the NMOS and PMOS stack under a current source, so
it is set by the two V_GS and not by vdd (0.96 V at typ), and it sits where the C-V step lands near
mid-window. Taking the bias from vdd would have centred it as well, but vdd ripple would then tune the
oscillator as hard as vt does, against a pushing budget of 20 MHz/V. The coupling cap and the gate
resistor settle with a time constant of about 5 ns after start-up, so the bench lets each point
settle for 12 ns before it measures.

## Tail headroom

With a 10 um NMOS pair and a 30 um PMOS pair the tank sat at 0.58 V and vtail at 1.115 V, which left
the tail PMOS in triode at 1.2 V and the core drew 1.15 mA instead of 2 mA. The pair is now
40 um (NMOS) and 120 um (PMOS), which puts the tank at 0.49 V and vtail at 0.96 V with 2.04 mA at typ.

## Bank scaling

Bits sized as one switch of 2^k times the width with 2^k fingers did not scale. The kit computes the
outer source area of a multi-finger device once per device, so wide switches carried less junction
capacitance per unit of width. The steps then alternated between about 75 and 105 MHz at typ. Each
bit is now 2^k copies of one unit (two 24 fF cap_cmim, a 16.6 um switch and two 20 kohm rppd bias
resistors), and the steps come out even at 62 to 76 MHz across the 16 bands.
