# pfd_cp: attempts at a dead zone servoed to the reference

These are attempts at a helper dead zone that follows T_ref rather than the bias current. None of
them is in the design. The best (attempt 6) held the narrow zone within 15 % at typ, fast and ss at
-40 C, but ran 18 to 35 % long at 125 C and at ss with bcs passives, pulled the pump from 40.5 to
34.2 uA at typ and doubled the supply in lock, so `cells/pfd_cp.sch` keeps the bias-set zone of
`doc/notes/pfd_cp-dead-zone.md`. The schematic of attempt 6 was kept on a work branch and not landed.

## The servoed cell of attempt 6

pfd_cp is a phase-frequency detector of its own dynamic flip-flops. A ref edge sets up, an fb edge
sets dn, and the reset (rst) is held high while both are high or while en is low. Each output starts
its own zone delay. The delay node (ux or dx) carries a 3 um by 3 um cap_cmim, is precharged while the
output is low and is discharged by five equal NMOS units on the node g once the output rises. The
inverter after it gives the delayed copy (upd or dnd).

The up switch conducts only while up, upd and x are all high, where x is low once both flip-flops are
set. A pump pulse therefore starts one delay after the earlier edge and stops when the later edge
arrives, so the zone is the delay itself and the reset path does not enter it. Inside the zone the
later edge arrives first and the pump stays off.

g is not a bias mirror. A replica of the zone delay (rx, device for device as the up delay) starts on
every rising edge of ref, and the pulse p lasts from that edge until the replica's inverter switches.
While p is high, 15 PMOS units from vbp charge g. Four NMOS units, mirrored from one more PMOS unit,
discharge it all the time. g settles where the charge balances over a reference period, which is
where p lasts 4/15 of T_ref. The aim is a delay set by the ratio of unit counts, with the bias
current, the cap_cmim corner and the temperature left out, since the replica carries the same charge
sharing, inverter and gate delays as the zone elements. The Results show that this does not hold yet
at 125 C and at the passives' crossings. The replica's path has one gate more than the
zone's (rd, rdb and the nand against upd and the nand3), and 4/15 rather than 1/4 centres the zone at
typ.

While wide is high, five of the 15 source units are switched out, so p settles at 2/5 of T_ref
and the zone grows to about 3 T_ref/8. Wide is a target of the servo rather than a change in the zone
elements, because a change of the unit count in the elements does not scale the delay. About 0.3 V
of the swing comes from charge sharing between ux and us at the start of the ramp, so five against
three units gave a ratio near 2 instead of 5/3.

Two details matter for the balance. The source units' common node ps is clamped to vbp while p is
low, or the charge left on it drains into g after the switch opens (the first build ran away on it).
The units of the zone elements are all on g and none is switched, since a switch at a unit's source
starves it in weak inversion.

While en is low, rst stays high, both flip-flops hold up and dn low, the delay nodes stay precharged,
the replica stops (its clock is ref and en) and g is tied to vbn, so it starts near its settled level
when en rises. The bench waits 12 cycles after en rises, and 8 after wide rises, before it measures.

## Results of attempt 6

Schematic (transistors) from the pfd bench through the sign-off command, runs in /work/runs/pfd2. The
zone is given as the fb-late and fb-early edges, and leakage as the worst over vc at 0.3 V, vdd/2 and
vdd - 0.3 V with en low.

| figure | typ | slow | fast | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---|---|---|---|---|
| zone (ns) | 1.097 / 1.078 | 1.246 / 1.176 | 0.950 / 0.932 | 0.999 / 1.027 | 1.185 / 1.127 |
| zone with wide (ns) | 1.538 / 1.528 | 1.607 / 1.675 | 1.439 / 1.382 | 1.391 / 1.477 | 1.608 / 1.527 |
| pump (uA) | 34.2 | not fitted | 34.7 | 24.4 | 50.8 |
| supply in lock (uA) | 55.8 | 54.0 | 59.8 | 50.0 | 62.1 |
| supply with en low (uA) | 0.089 | 0.096 | 0.095 | 0.045 | 0.433 |
| leakage into vc, en low (nA) | 0.077 | 0.514 | 0.0915 | 0.095 | 16.4 |
| CPU time of the bench (s) | 164 | 213 | 216 | 219 | 229 |
| run | p7typ | p8slow | p8fast | p8xs | p8xf |

The narrow zone holds within 15 % at typ, fast and ss, -40 C, and the wide zone everywhere. It runs
long when hot: 1.246 ns at slow (ss, 1.14 V, 125 C) and 1.185 ns at ff, 1.14 V, 125 C, so the narrow
row fails at those two. At slow the narrow zone sits so far out that the sweep keeps only two offsets
0.3 ns beyond it, and the pump is not fitted.

The passives' crossings (`signoff sim benches/crossings.toml pfd --corner slow_bcs` and `fast_wcs`,
runs p8sbcs and p8fwcs, 217 and 212 CPU-s) fail both ways: ss with bcs passives at 1.14 V and 125 C
reads 1.350 / 1.277 ns (wide 1.757 / 1.723 ns, pump not fitted, 54.8 uA in lock), and ff with wcs
passives at 1.26 V and -40 C reads 0.827 / 0.831 ns (wide 1.279 / 1.285 ns, pump 27.3 uA, 58.8 uA in
lock).

## Cause

The zone was C dV / I with I mirrored from the constant-gm bias. That current follows 1/mobility over
temperature (rppd moves only 170 ppm/K): a 1 um by 1 um mirror of vbn carries 7.3, 9.2 and 12.4 uA
at tt and -40, 27 and 125 C, 5.8 uA at ss, 1.14 V and -40 C, and 14.4 uA at ff, 1.14 V and 125 C. At
the three corners the current and the cap_cmim corner happened to cancel. At ss, -40 C the zone was
about 1.9 ns, so the wide zone covered more than half a reference cycle and the helper never pulled,
and at ff, 1.14 V, 125 C it was 0.34 to 0.42 ns.

## Attempts

All are schematic (transistors) from the pfd bench, runs in /work/runs/pfd2. Edges are fb late / fb
early in ns.

| attempt | change | typ | other corners |
|---|---|---|---|
| 1 (p1) | replica and servo, 4 source units against 1, the source switch alone on ps | g ran away (p fell to 0.36 ns), the pump acts at every offset down to 0.63 ns | not run |
| 2 (p2) | ps clamped to vbp while p is low | 0.88 / 0.88, wide 1.13 / 1.14 | not run |
| 3 (p3, p4) | five units of 0.5 by 1.6 um, two of them off with wide by a drain switch, 7 against 2 | 1.04 / 1.03, wide early beyond 1.92 | fast 0.933 / 0.932, wide 1.783 / 1.737; ss, -40 C 0.939 / 0.977, wide 1.600 / 1.626 |
| 4 (p5) | units 0.5 by 6 um with switched gates, 10 against 3 | 0.854 / 0.902, wide 1.884 / beyond 1.92 | ff, 1.14 V, 125 C 0.542 / 0.687, wide 1.880 / beyond 1.92 |
| 5 (p6) | all units on g, wide takes 4 of 14 source units out, 14 against 4 | 1.177 / 1.128, wide 1.543 / 1.528 | fast 1.031 / 0.982, wide 1.441 / 1.382 |
| 6 (p7, p8) | 15 against 4, wide takes 5 out | 1.097 / 1.078, wide 1.538 / 1.528 | as in Results |
| 7 (p9) | Mss 8 um, Msw 3 um and Mks 0.5 um, for the same switch drop per unit | not run | slow 0.548 / 0.490, wide below the sweep's 0.934 / 0.882; ff with wcs passives 0.341 / 0.302, wide below 0.925 / 0.875; reverted |

Attempt 3 showed why the unit count in the elements cannot set the wide zone. About 0.3 V of ux's
drop comes from charge sharing with us in the first 30 ps after up rises, and the rest of the ramp to
the inverter's threshold took about four times as long on three units as on five (mini runs in
/work/runs/pfd2/mini2). Attempt 4 made it worse, since longer units add to that charge. From attempt 5
on, wide moves the servo's target instead, and the elements stay as the replica.

The first-cut history (kit delay cells, then a bias-set delay) is in the design review's R6 and R18.
The bias-set cell read 0.992 / 1.027 ns (wide 1.491 / 1.527 ns) at typ, 0.993 / 1.024 (1.414 / 1.471)
at slow and 0.898 / 0.932 (1.386 / 1.430) at fast, and about 1.9 ns at ss, -40 C and 0.34 / 0.42 ns at
ff, 1.14 V, 125 C.

## Open points

- The narrow zone is 18 to 35 % long at 125 C (slow, ff at 1.14 V, ss with bcs passives) and 17 %
  short at ff with wcs passives and -40 C. Seven attempts are recorded, and the narrow zone stays
  pending at those corners. A mini run at slow (/work/runs/pfd2/mini3) shows ux and rx within 10 ps
  of each other, so the elements do follow the replica, but p was still growing past its target
  after 13 cycles. The balance itself is off there. The source switch Mss (1 um) drops about 0.1 V
  at the 15 units' 18 uA while Mks drops a few mV at one unit, but attempt 7, which evened the drops
  out, halved the zone at slow and at ff with wcs passives. So the charge that reaches g per pulse
  depends on more than the units' currents (ps's own charge, which grows with Mss, and the clamp's
  speed are the next suspects), and a bench that prints g and p at every cycle is the next step.
- Supply in lock is 50 to 62 uA against about 30 uA before. The replica discharges about 25 fF from
  vdd every cycle through slow inverter inputs, and the servo draws about 5 uA.
- The pump reads 34.2 uA at typ against 40.5 uA with the bias-set cell, with up and down 32.4 and
  36.0 uA. The pump itself is unchanged, and the clamp of ps dumps about 1.4 uA of charge into vbp
  at the reference rate. vbp also biases the sampling pump in the top level, so this reaches it
  too. This is not resolved yet.
- Leakage with en low at fast is 0.0915 nA against the first cut's 0.0910 nA, a 0.5 % miss with
  the pump's devices unchanged, so the bench fails at fast on it.
- The bench takes 164 to 229 CPU-s a corner against about 60 s wanted. It simulates 104 cycles at a
  10 ps step with 128 devices in the cell. The bias-set cell took 140 CPU-s through an early version of
  this schedule (114 cycles) on the same, shared machine (run origcmp), against the 52 s recorded for
  it before, so part of the figure is the machine's load.
- The narrow sweep should gain an offset at 1.8 ns, so that a zone up to 1.25 ns still leaves three
  offsets for the pump fit.
- The detector, refbuf and loop benches, which load ck with this cell, were not rerun. The cell adds
  a nand gate on ref.
