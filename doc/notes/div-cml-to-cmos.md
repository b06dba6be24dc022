# CML-to-CMOS stage at 4 GHz

The tspc_div8 and tspc_div32 inputs run at 2 GHz, and we also checked 4 GHz at slow for margin.
The stage is a cap_cmim-coupled inverter held at its trip point by a 20 kohm rppd, followed by
one inverter. The in side sees a matching coupling cap into a MOS-capacitor dummy.

| attempt (schematic, slow, 0.15 V a side) | 2 GHz | 3 GHz | 4 GHz |
|---|---|---|---|
| first inverter 1u/2u, second 1u/2u | not run | not run | inverter gain about 1, no clock |
| first 2u/4u, second 1.5u/3u, first TSPC stage 1u/2u | not run | not run | clock 0.25 to 0.90 V, first stage misses edges |
| first 2u/4u and two inverters after it | not run | not run | clock drifts low, no division |
| first 2u/4u, second 1u/2u (kept) | divides by 8 | divides by 8 | misses edges |

The third attempt failed because the mean of a partly clipped waveform moves away from the trip
point at each inverter. The kept stage handles the 2 GHz input at every corner with margin,
but not 4 GHz at slow. A differential first stage would recover that margin at some extra current.
