# refbuf: supply pushing of the delay

refbuf terminates refin in 50 ohm, couples it through a cap_cmim into a self-biased inverter and
splits the result into ck (two more inverters) and ckb (a pass gate and one inverter), with a weak
cross-coupled pair on the outputs. The sampling edge is the falling ck edge after a rising refin
crossing. The reference path may push by at most 100 ps/V.

## Cause

Every stage is a plain CMOS inverter, and its delay falls by about 1.1 to 1.5 % for each 10 mV of
supply. In the first cut the chain took about 215 to 240 ps, which alone gave about -240 ps/V. Most
of it sat in the input inverter (2u/5u), which drove the second inverter, the pass gate and,
through the pass gate, the whole ckb side. It took about 100 ps from its input's crossing to a1's,
and the x1 and y1 cross-coupled pair slowed the second stage further.

The self-biased input adds a term of the opposite sign only where its bias cannot follow the
supply. It is absent from the static figure and present in part at 20 MHz, which is why the
20 MHz figure is the smaller one.

## Fix

The input inverter is now 14u/14u, a strong pull-down that trips early on the 100 ps edge and
drives a1 in about 45 ps. The x1 and y1 cross-coupled pair is gone, and the pass gate (4u/10u) is
sized so that ck and ckb stay within 3 ps. The coupling cap went from 1 pF to 0.25 pF, which cuts
the self-bias time constant from about 35 ns to about 9 ns (see the start-up section below).

The delay fell from about 240 ps to 89 ps at typ, and the static pushing from -238 ps/V to
-135 ps/V. This is still over the 100 ps/V budget at every corner. Sizing alone stopped gaining at about 90 ps,
since each wider stage loads the one before it.

| corner | delay | pushing, static | pushing, 20 MHz | time constant | ck to ckb | current | run |
|---|---|---|---|---|---|---|---|
| slow | 121.0 ps | -173.8 ps/V | -122.3 ps/V | 12.2 ns | -2.84 ps | 0.106 mA | /work/runs/div/rslow1 |
| typ | 89.2 ps | -134.9 ps/V | -95.2 ps/V | 9.8 ns | -2.74 ps | 0.123 mA | /work/runs/div/rtyp1 |
| fast | 65.0 ps | -109.0 ps/V | -77.4 ps/V | 7.8 ns | -2.37 ps | 0.169 mA | /work/runs/div/rfast1 |

These come from the refbuf testbench (100 ns runs from the operating point at the supply and 30 mV
either side, and a 160 ns run with 20 mV peak of 20 MHz ripple fitted over its last 100 ns). The
bench prints the worse of the two pushing figures as pushing_ps_v. At 20 MHz, the frequency that the
supply sideband budget uses, typ and fast are under 100 ps/V and slow is not.

## Start-up settling

The coupling node recentres through the 40 kohm feedback resistor, so ck walks towards its settled
delay with the time constant of that resistor and the coupling cap. The first cut, started from its
operating point, began 80 ps early and settled with a 35 ns time constant at typ. With 0.25 pF it
begins about 24 ps early and settles with about 9 ns. The smaller cap raises the droop of the
coupling node over a half period from about 30 mV to about 0.1 V. The droop repeats every cycle and so
adds no jitter, and the kT/C noise of the node (0.13 mV rms) is small against the 7 mV/ps slope of
the edge.

## Attempts

Unless noted, figures are from the refbuf testbench's deck (refbuf with sspd, tspc_div4, pfd_cp and
the wire loads, 0.8 V peak to peak at the pin, 100 ps edges) at typ, 60 ns runs with a 10 ps step,
in /work/runs/div/rscr. The static figure compares the settled delay at 1.17 V and 1.23 V.

| attempt | change | delay | pushing, static | time constant |
|---|---|---|---|---|
| 1 | 1u/2u first stage, cross-coupled pair on the split nodes (first testbench) | 321 ps | -337 ps/V | not run |
| 2 | first cut: 2u/5u first stage, pair on ck and ckb, 1 pF | 240 ps (240 ns run, 5 ps step) | -238 ps/V, -121 ps/V at 20 MHz (first testbench) | 35 ns |
| 3 | as 2, 0.25 pF | 214 ps | -245 ps/V | 9.3 ns |
| 4 | as 3, first stage 4u/10u | 149 ps | -187 ps/V | 10 ns |
| 5 | as 4, second stage 4u/10u, pass gate 6u/15u | 162 ps | -191 ps/V | 9.8 ns |
| 6 | as 5 without the x1 and y1 pair | 149 ps | -185 ps/V | 9.8 ns |
| 7 | as 6, first stage 8u/10u | 110 ps | -145 ps/V | 9.4 ns |
| 8 | as 6, first stage 8u/16u | 113 ps | -150 ps/V | 9.8 ns |
| 9 | as 6, first stage 14u/14u | 93 ps | -137 ps/V, skew -5.9 ps | 9.2 ns |
| 10 | as 7, second stage and drivers 6u/12u | 108 ps | -141 ps/V | 9.5 ns |
| 11 | as 9, drivers 8u/20u, second stage 6u/14u | 96 to 101 ps | -137 to -141 ps/V | 9.3 ns |
| 12 | as 9, nMOS and pMOS gate caps on x1 and y1 (more charge at higher supply) | 118 to 141 ps | -168 to -199 ps/V | 9.2 ns |
| 13 | as 9, pass gate 4u/10u (kept) | 89 ps | -135 ps/V, skew -2.8 ps | 9.2 ns |
| 14 | as 13, 93 kohm from the input gate to vss, so its bias follows the supply less | 117 ps | -142 ps/V | 7.9 ns |
| 15 | as 14 with 60 kohm, first stage 20u/10u | 115 ps | -134 ps/V | 7.0 ns |

## Next steps

The remaining lever is the trip-point term. Biasing the input gate from a level that follows the
supply less than the inverter's trip point (a vss-referenced replica) would make that term static
and positive, worth up to about +70 ps/V at the 7 mV/ps slope of the edge. This needs care at the
corners, because the trip point must stay well inside the edge's 0.8 V.
