# ILFD collapse under injection at slow

## Design

The ILFD keeps its pMOS-core Colpitts sides, with each pMOS gate on its coil node and the coil's
centre tap at the bias cell's vtap. Two parts of the cell changed.

| device | before | now | why |
|---|---|---|---|
| gate-drain capacitance (M7, M8 and CV1, CV2) | 90u/0.5u varactor | 10u/0.5u varactor beside a 600 fF cap_cmim | the wide varactor sits with its channel near threshold and loads the tank |
| injection switches (M5, M6) | 32u | 64u | the stronger core needs more injection for the same lock range |
| injection coupling (C9) | 300 fF | 450 fF | keeps the switch gates' share of inj with the wider gates |

The dummy on injd in the top level is changed with the cell (450 fF, two 64u gates, 5 kohm from vig),
so it stays a copy of the ILFD's injection input.

## Failure

At slow (ss, 1.14 V, 125 C) the core died under injection at every code. The drains fell from 0.16 V
to 0.007 V differential within 20 ns, no code locked at 8.0 GHz, and the bench read out_swing_v
0.005 V (ilfd swing and pushing note).

## Cause

The 8.0 GHz injection turns the switches on at every peak. Averaged over the cycle, each switch then
acts as a conductance from its drain to its coil node, and that is a loss for the 4 GHz oscillation.
At slow the core had less excess gain than that loss, so the oscillation decayed with a time constant
of about 7 ns. The bias does not cause it. The tap, the current and V_SG barely move, and the core
still dies with the tap held at its free-running level. The drains' common mode stays at 0.53 V with
both sides balanced, so the core does not latch either.

The core was short of gain because of the 90u/0.5u gate-drain varactor. Its gate (the drain, 0.53 V)
sits about 0.44 V above its source and drain (the coil node), so its channel is near threshold, where
a MOS varactor is most lossy. A 10u varactor beside a lossless cap_cmim doubles the free-running
swing on slightly less current. The change also moves the split of the Colpitts divider, and the two
effects were not run apart, so the varactor's loss is our reading of the figures, in line with the
tap-loop note's attempt 38.

The runs below use the ILFD bench's deck (tank stand-in, vco_buf with the top level's wires and injd
dummy, cml_buf into the ADC load, monitor divider) at slow, code 1, schematic. We added 0 V probes in
the pMOS source, the switch drain and the pair source of the dp side, and in the coil's tap. Each line
is the mean over 2 ns, and the swing is the differential peak. The run folders are under
`/work/runs/ilfdslow/screen/`.

| run | folder | time, ns | swing, V | ILFD, mA | switch, uA | tap, V | drains' CM, V | ig, V | V_SG, V |
|---|---|---|---|---|---|---|---|---|---|
| free-running | `s0_free` | 22 to 24 | 0.174 | 2.28 | 20 | 0.087 | 0.528 | 0.415 | 1.052 |
| 8.0 GHz injection | `s0_inj` | 2 to 4 | 0.145 | 2.28 | 36 | 0.094 | 0.478 | 0.404 | 1.045 |
| 8.0 GHz injection | `s0_inj` | 10 to 12 | 0.034 | 2.15 | 30 | 0.105 | 0.533 | 0.405 | 1.035 |
| 8.0 GHz injection | `s0_inj` | 22 to 24 | 0.007 | 2.14 | 32 | 0.108 | 0.528 | 0.413 | 1.032 |
| injection, tap held at 0.087 V by an ideal source | `d1_tapfix` | 22 to 24 | 0.027 | 2.25 | 46 | 0.087 | 0.534 | 0.412 | 1.053 |
| injection at half amplitude | `d2_half` | 22 to 24 | 0.144 (moves between 0.137 and 0.157) | 2.23 | 24 | 0.092 | 0.532 | 0.414 | 1.047 |
| free-running, 10u varactor and 450 fF cap_cmim | `v3_free` | 10 to 12 | 0.346 | 1.99 | 40 | 0.161 | 0.475 | 0.409 | 0.972 |
| free-running, 10u varactor and 600 fF cap_cmim (C9 also at 600 fF in this run) | `v4_free` | 10 to 12 | 0.373 | 1.96 | 39 | 0.168 | 0.473 | 0.412 | 0.967 |

Under injection the switch's mean current rises by only 11 uA, the tap by 21 mV, and V_SG falls by
20 mV. Half the injection leaves the core alive, and a held tap does not save it. The switch's
loss is inferred from these two runs and was not measured as a conductance. Code 1 runs
free at 4.100 GHz with the old divider and at 4.137 GHz with the 600 fF cap_cmim.

## Fix

The gate-drain varactor is 10u/0.5u, and a 600 fF cap_cmim beside it carries most of the divider's
capacitance, which puts the codes back around 4.0 GHz. At slow the free-running swing doubles
(0.174 to 0.373 V differential at code 1) on less current. The larger swing rectifies more current
through the switches into the tap, which now sits at 0.22 V at slow and 0.29 V at typ under
injection. That lowers V_SG and the core current with it (1.66 mA at slow, 2.22 mA at typ), which
holds the swing and the power down.

A stronger core locks over a narrower range for the same injection, so the switches are 64u behind
450 fF.

This is the smaller repair. It does not set the core current from a reference or hold the tap at
0.3 V, as the architecture's ilfd row asks. The attempts at that (tap-loop attempts) lost lock range
at typ and fast, and this change restores the slow corner without them.

## Attempts

Attempts 55 and 56 follow attempt 54 of the current-source note. Each is a schematic run of
`signoff sim signoff/kerfclk.toml ilfd --corner C --out /work/runs/ilfdslow/NAME_C -j 1`.

| # | change | departs from | slow | typ | fast |
|---|---|---|---|---|---|
| 55 | 10u varactor beside 600 fF cap_cmim, 48u switches, C9 300 fF (`b1`) | tap-loop attempt 38 (10u varactor beside 150 fF, on the tap-loop core), and lock-range attempt 22 (48u switches with the 90u varactor) | codes 1 to 3 lock, code 2: 2.00 % below, 1.50 % above, swing 0.254 V, 1.69 mA, 11.0 CPU-min | codes 1 to 4 lock, code 2: 1.50 %, 3.00 %, 0.352 V, 2.30 mA, 11.1 CPU-min | not run |
| 56 | 55 with 64u switches and C9 450 fF (`b2`) | tap-loop attempt 44 (64u switches behind 450 fF, on the tap-loop core) | codes 0 to 2 lock, code 1: 2.00 %, 1.50 %, 0.253 V, 1.66 mA, 11.7 CPU-min | codes 0 to 3 lock, code 1: 2.00 %, 3.50 %, 0.351 V, 2.22 mA, 12.0 CPU-min | codes 0 to 4 lock, code 2: 3.00 %, 3.00 %, 0.426 V, 2.99 mA, 14.0 CPU-min |

Screening runs, 24 ns from rest or a warm start at one frequency, with no bench figure:

| change | result |
|---|---|
| vig on the real tap (Mig3's source on vtap, not on the copy vtc), with attempt 55's core | the tap and vig climb together: at slow the current falls from 2.36 to 1.36 mA and the swing from 0.377 to 0.225 V within 24 ns, still falling (`a_slow_8`) |
| C9 450 fF with 32u switches, attempt 55's divider | typ code 3 at 7.84 GHz from rest: drifts 91 ps (`v7_typ_lo`), where 48u switches lock (`v6_typ_lo`) |
| vig higher (Mig3 4u) with attempt 55 | typ code 2 at 7.84 GHz from a warm start: drifts 80 ps (`wm4_typ`), where attempt 56 locks (`w56_typ`) |
| vig higher (Mig3 4u) or lower (Mig3 16u) with attempt 56 | slow code 1 at 8.16 GHz from a warm start: drifts 15.2 and 13.6 ps, as attempt 56 does (`wm4_slow`, `wm16_slow`) |
| attempt 56 with C9 600 fF, and with 80u switches behind 600 fF | slow code 1 at 8.16 GHz from a warm start: drifts 69 and 94 ps (`w57a_slow`, `w57b_slow`), since the added load moves the code down as well |

Raising the injection through vig, C9 or wider switches did not widen the slow range in these screens. The vig on the real tap
is the architecture's direction for the switch bias. With this core it is a positive feedback: the
switches' rectified current lifts the tap, the tap lifts vig, and the switches conduct more.

## Results

Attempt 56 is the cell as drawn, run once at each corner by hand at revision 5daaa23 (schematic). The
swing, current and tap are read over the last 3 ns of the trimmed code's trim step.

| figure | typ | slow | fast |
|---|---|---|---|
| run folder | `/work/runs/ilfdslow/b2_typ` | `/work/runs/ilfdslow/b2_slow` | `/work/runs/ilfdslow/b2_fast` |
| codes locked at 8.0 GHz in the trim | 0 to 3 | 0 to 2 | 0 to 4 |
| trimmed code | 1 | 1 | 2 |
| locked, GHz | 7.84 to 8.28 | 7.84 to 8.12 | 7.76 to 8.24 |
| below_pct, % | 2.00 | 2.00 | 3.00 |
| above_pct, % | 3.50 | 1.50 | 3.00 |
| out_swing_v, V | 0.351 | 0.253 | 0.426 |
| drain swing (dp alone), V | 0.186 | 0.164 | 0.209 |
| drains' common mode, V | 0.454 | 0.451 | 0.453 |
| tap, V | 0.288 | 0.222 | 0.365 |
| ILFD current, mA | 2.22 | 1.66 | 2.99 |
| inj and injd peak, V | 0.246 and 0.255 | 0.176 and 0.186 | 0.267 and 0.282 |
| ilfd_push_pct_v, %/V | 2.95 | 2.44 | 1.96 |
| bench CPU, minutes | 12.0 | 11.7 | 14.0 |

Before the repair the same bench read 1.50 % and 3.50 % at typ and 2.00 % and 6.00 % at fast
(ilfd swing and pushing note), and nothing at slow. The smaller edge rises at typ (1.50 to 2.00 %)
and at fast (2.00 to 3.00 %), while the fast upper edge falls from 6.00 to 3.00 %. The ILFD draws
2.22 mA at typ (2.7 mW, against 2.92 mA before and the plan's 3.0 mA), and its spread over the corners
narrows from 2.1 to 4.3 mA to 1.7 to 3.0 mA, because the tap rises further where the swing is larger.

## Open

At slow the trimmed code locks over 3.5 % (7.84 to 8.12 GHz), so ilfd_lock_above misses by 0.5 %. The
injection at inj is 0.176 V there against 0.246 V at typ, and neither vig nor C9 alone widened the
range. The switches now draw more charge than the dummy's, so inj swings 4 to 6 % below injd. The
codes that lock sit at the top of the bank at every corner (code 0 locks everywhere), so a bank
centred one code lower would leave more room at the crossings. The pushing is 2.0 to 3.0 %/V against
1.5 %/V (8.7 and 10.0 %/V at typ and fast before), since the tap is still decoupled to vss. Nothing here was run at the other temperature ends. The clean-clone run of 6b875f6 read the same
ILFD figures, and its loop bench divided by 2.00000 at every corner with this cell (codes 1, 1 and 2
preset at typ, slow and fast).
