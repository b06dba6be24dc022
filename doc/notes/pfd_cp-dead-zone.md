# pfd_cp: dead zone

## Design

pfd_cp is a phase-frequency detector of its own dynamic flip-flops. A ref edge sets up, an fb edge
sets dn, and the reset (rst) is held high while both are high or while en is low. Each output starts
its own zone delay. The delay node (ux or dx) carries a 4 um by 4 um cap_cmim, about 24 fF, is
precharged while the output is low and is discharged by a mirror of vbn once the output rises. The
inverter after it gives the delayed copy (upd or dnd) when the node crosses about vdd/2.

The up switch conducts only while up, upd and x are all high, where x is low once both flip-flops are
set. A pump pulse therefore starts one delay after the earlier edge and stops when the later edge
arrives, so the zone is the delay itself and the reset path does not enter it. Inside the zone the
later edge arrives first and the pump stays off.

The delay is C dV / I. The mirror current follows the constant-gm bias, which hardly moves over the
corners (9.2, 10.0 and 9.2 uA in a 1 um by 1 um mirror at typ, slow and fast), and dV scales with
vdd. What is left is the cap_cmim corner of 10 % either way and the gate delays, which push the fast
corner short. The mirror is split in two: 1.22 um always conducts and 1.0 um is switched off while
wide is high, which stretches the zone from T_ref/4 to 3T_ref/8.

While en is low, rst stays high, both flip-flops hold up and dn low and the delay nodes stay
precharged, so nothing switches and no current flows through the mirrors. The pump switches then see
the same gate levels as in the first cut and are the same devices, so their leakage into vc is the
same or lower.

The bench holds each zone edge (fb late and fb early) within 15 % of nominal. At that spread the
narrow zone's top (1.15 ns) stays below the wide zone's bottom (1.275 ns), and the wide zone's top
(1.725 ns) stays short of T_ref/2.

## Results

Schematic (transistors) from the pfd bench through the sign-off command, runs /work/runs/pfd/typ1,
slow1 and fast1. The zone is given as the fb-late and fb-early edges, and leakage as the worst over vc
at 0.3 V, vdd/2 and vdd - 0.3 V with en low.

| figure | typ | slow | fast |
|---|---|---|---|
| zone (ns) | 0.992 / 1.027 | 0.993 / 1.024 | 0.898 / 0.932 |
| zone with wide (ns) | 1.491 / 1.527 | 1.414 / 1.471 | 1.386 / 1.430 |
| pump (uA) | 40.5 | 42.7 | 40.4 |
| supply in lock (uA) | 29.3 | 28.7 | 31.0 |
| supply with en low (uA) | 0.040 | 0.048 | 0.049 |
| leakage into vc, en low (nA) | 0.077 | 0.514 | 0.090 |
| leakage of the first cut (nA) | 0.323 | 0.618 | 0.091 |
| CPU time of the bench (s) | 52 | 54 | 51 |

The cell has 74 devices against the first cut's 202 (198 of them inside kit cells). Through the same
schedule the first cut took 142, 136 and 136 CPU-s at typ, slow and fast, and drew 120 uA in lock at
typ and 108 to 130 uA with en low.

## Cause

The first cut made the zone by passing up (or dn) to the pump only where it overlapped its own copy
delayed by a chain of sg13g2_dlygate4sd3_1 cells. Two things set the width. The chain's delay follows
the logic speed of the corner, and the pulse being tested also carries the reset path's delay, so the
zone is the chain less the reset. Neither tracks anything, and there was no second width for
hysteresis.

## Fix

The zone is now a bias-set delay on a MIM node, and the pulse is cut by the other flip-flop's
edge rather than by the reset, as in the Design section. The kit cells are replaced by the cell's own
flip-flops and gates, and en low holds the flip-flops in reset.

## Attempts

First-cut figures from the earlier pfd_cp testbench (kit inverters on ref and fb, fb walked through
ref, vc at 0.6 V) and, from the first cut on, the pfd bench. All are schematic (transistors).

| attempt | change | typ | slow | fast |
|---|---|---|---|---|
| 1 | 3 dlygate cells | fb late: about 0.47 ns (extrapolated from a frequency-offset sweep) | not run | not run |
| 2 | 5 dlygate cells | 1.46 / 1.46 ns | not run | not run |
| 3 | 4 dlygate cells (the first cut) | 1.02 / 1.06 ns | not run | not run |
| 3, pfd bench | the first cut, whole schedule | 0.997 / 1.050 ns | 1.356 / 1.390 ns | 0.734 / 0.781 ns |
| 4 | own cell, mirror 1.2 um + 0.6 um | 1.208 / 1.242 ns, wide 1.607 / 1.637 ns | not run | not run |
| 5 | mirror 1.3 um + 1.1 um | 0.932 / 0.974 ns, wide 1.385 / 1.426 ns | 0.912 / 0.970 ns, wide 1.303 / 1.369 ns | 0.834 / 0.880 ns, wide 1.284 / 1.328 ns |
| 6 | mirror 1.24 um + 1.0 um | 0.988 / 1.026 ns, wide 1.473 / 1.521 ns | not run | not run |
| 7 | mirror 1.22 um + 1.0 um (the cell now) | 0.992 / 1.027 ns, wide 1.491 / 1.527 ns | 0.993 / 1.024 ns, wide 1.414 / 1.471 ns | 0.898 / 0.932 ns, wide 1.386 / 1.430 ns |

Attempt 5 brought the spread over corners from the first cut's +36 % and -27 % down to -2 % at
slow and -10 % at fast. The fast corner stays short because its cap_cmim is 10 % low. Attempt 7
centres typ on 1.0 ns.

We also tried longer pump switches (3 um by 0.2 um and 1.5 um by 0.2 um) at slow to cut the leakage
further. The up side fell from 0.514 to 0.110 nA at vc = 0.3 V but the down side rose from 0.132 to
0.713 nA at vdd - 0.3 V, so the first cut's switches stay.

## Crossings

The zone holds at the three corners only because the bias current and the cap_cmim corner happen to
cancel there. Over temperature the constant-gm current follows 1/mobility (rppd moves only 170 ppm/K):
a 1 um by 1 um mirror of vbn carries 7.3, 9.2 and 12.4 uA at tt and -40, 27 and 125 C, 5.8 uA at ss,
1.14 V and -40 C, and 14.4 uA at ff, 1.14 V and 125 C. The pfd bench at those two crossings
(/work/runs/pfd/x_slow and x_fast) stops before its figures, and the charges it wrote give these:

| crossing | zone, fb late / early | zone with wide | pump |
|---|---|---|---|
| slow at -40 C | about 1.9 ns / beyond 1.87 ns | beyond 1.98 ns (the pump never acts) | not fitted |
| fast at 1.14 V and 125 C | about 0.34 / 0.42 ns (extrapolated) | about 0.53 / 0.61 ns | about 58 uA |

Both miss the 15 % tolerance by far. A delay that follows C/I of a constant-gm current is
free of mobility only as C/gm, which is an RC product, and with rppd and cap_cmim both at wcs that
moves 21 % at slow. A zone taken from the reference itself (a current that charges a cap for half the
ref period and a current of twice that which discharges it sets T_ref/4 independently of I and C) would
hold everywhere but needs a hold stage between cycles, and it has not been built. The same current
sets the pump, which reads 58 uA at the fast crossing.

## Open points

The crossings above are not met and are listed here rather than mended. The leakage at fast matches
the first cut's to within 1 %, which is the resolution of this measurement, since the pump's devices
are the same.
