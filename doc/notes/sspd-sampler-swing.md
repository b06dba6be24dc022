# sspd: held swing smaller than the tank swing

## Cause

With 1u NMOS and PMOS switches the transmission gate is weak around the tank common mode (0.6 V sits
near both threshold voltages at vdd = 1.2 V). Its resistance with about 5 fF of hold node gave a
tracking pole near 8 GHz, so the held difference reached only 0.52 V for a 0.8 V differential peak
at the tank, at typ, schematic (first sspd testbench run).

## Fix

The switches were widened to 2u each. This raises the tank load per node, and the antiphase dummy
was widened with them so that the load stays the same in both clock phases. The held difference then
reached 0.58 V for the same 0.8 V peak (typ, schematic, second sspd testbench run). The rest of the loss
is in the tracking pole and has to be taken up in gm.
