# ILFD core bias: attempts at the tap loop

These are attempts at the ILFD scheme of the architecture's ilfd row, in which the cross-coupled nMOS
pair sets the core current and a slow loop drives the coil's centre tap. None of them is in the design.
The best (attempt 44, below) lowered the lock ranges at typ and fast under those of the cell in
`cells/ilfd.sch`, because the tap loop does not hold under injection, so the cell stays as it was and
`doc/notes/ilfd-core-bias.md` describes it. The schematic of attempt 44 was kept on a work branch and
not landed.

## The attempted cell

In attempt 44 the cross-coupled nMOS pair sets the ILFD's current. Its sources share a tail (MT, 260u/1u) whose
gate is vbn, so the pair's current follows the bias cell and not the swing or the pMOS. Each pair gate
is coupled through 900 fF from the far coil node, as in the first cut, and takes its DC through 10 kohm
from the drains' common mode (dcm), so nothing latches at DC.

The pMOS sides (M1, M2, 30u) must then carry exactly the tail current, and the coil's centre tap (tap)
sets their V_SG. A small loop drives the tap so that the drains sit high, which keeps the pMOS inside
triode where its gm per mA is lowest. The drains are averaged by two 20 kohm rppd (RS1, RS2), halved by
two more (RS3, RS4) and compared with 0.35 vdd (RA, RB) by a pMOS-input amplifier (MLA to MLD, 112 uA
tail, 16u/2u loads) whose output is the tap. The amplifier aims the drains at about 0.87 vdd, and its
finite gain holds them lower (see the results). The tap is decoupled to vdd by 1 pF (CT), so V_SG holds
above the loop's bandwidth.

The injection gates (ig) sit one switch V_GS above the tap. A switch replica (MRG, one 32u finger with
its source on the tap) is fed about 2 uA from the vbn reference (MR1, MR2, MRS), and R9 (5 kohm) takes
its level to ig, where C9 (450 fF) couples inj in. The switches are 64u. A replica drawn as 4u fingers
left the core with less current and swing at slow (attempt 46). The gate-drain capacitance is now
mostly a lossless 150 fF cap_cmim (CV1, CV2) beside a 10u varactor, since the 90u varactor's channel
loaded the tank.

| port | use |
|---|---|
| vdd, vss | supply |
| vbn | bias from the bias cell, for the tail and the reference |
| inj | injection from vco_buf |
| k0, k1, k2 | bank code, code 0 is the highest frequency |
| gp, gn | coil nodes |
| dp, dn | outputs |
| tap | coil centre tap, driven by the cell |

In that attempt the bias cell lost vtap and vig. The dummy load on injd in the top level is a copy of the
injection input (450 fF, two 64u gates and the 5 kohm resistor) with the gates' DC at vss, and the
oscillator bench copies it onto inj in place of the ILFD.

## Failure

Nothing set the core current. The tap replica in the bias cell carried 44 uA at slow and 99 uA at fast
of its 140 uA, so vtap sat at 0.043 to 0.070 V, and the injection switches rectified 31 uA each into the
tap. At slow the core was short of excess gain (0.114 V differential at the drains, loaded Q about 2.7),
and off frequency it collapsed instead of beating. The lock rows read 1.00 % and 0.25 % at slow.

## Cause

Three things work against each other in this core. The pMOS is a loss at 4 GHz, since its gate swings in
phase with its own drain, so it must run where its gm per mA is low, which is near or inside triode at a
high V_SG. A pMOS wide enough to carry the current with the tap at 0.3 V or more runs at a low V_SG and
stops the core (attempts 31 and 32). The switches conduct from the drains into the coil nodes on every
injection peak, and their rectified current pulls the drains down and the tap up faster than the tap
loop can follow (attempt 32). From the drains' fall and the pMOS's conductance it is several hundred
uA at a switch V_GS of 0.30 V, an estimate and not a measured current. Finally the 90u varactor's
channel loaded the tank about as much as the pMOS did (attempt 38).

Two parts of the planned scheme were measured and changed. Pair gates coupled from the far drains make
the pair an astable multivibrator below the tank frequency, because the coil shorts the coil nodes there
but nothing loads the drains differentially (attempt 22). Pair gates whose DC comes from a fixed mirror
level draw a current that grows with the swing, 3.9 mA at 0.15 V and 5.6 mA at 0.36 V (attempts 25 and
29), so the tail holds the current instead.

## Attempts

### First scheme: a tap replica in the bias cell

These runs used the ILFD bench's decks (vco_buf from the tank stand-in, both top-level loads, the
monitor divider) at typ unless marked, schematic, trap with a 2.5 ps step. The tap sat at vtap from a
pMOS diode in the bias cell and the injection gate at vig, stacked on a copy of vtap.

| # | change | result |
|---|---|---|
| 1 | tap at vtap, replica 0.35u at 60 uA, committed vig | core 1.0 mA a side at typ (0.72 slow, 1.25 fast), vtap 0.19 V; free-running 4.14 GHz with 0.11 V differential peak at code 3 |
| 2 | attempt 1 with 8.0 GHz injection | core dies (6 mV) |
| 3 | replica current 90 uA | free-running 0.23 V at 2.24 mA, still dies under injection |
| 4 | attempt 3 with C9 at 150 fF | ig swing 0.26 V instead of 0.28 V, still dies |
| 5 | attempt 3 with Mig3 32u (vig 0.11 V lower) | survives, no lock from 7.76 to 8.0 GHz |
| 6 | pMOS 27u with a 1/26 replica | no oscillation, 2.7 mA, vtap 0.40 V |
| 7 | pMOS 15u and 12u with a 1/26 replica | none at 2.45 mA; 0.09 V and slowly growing at 2.3 mA |
| 8 | pMOS 9u, replica 140 uA, Mig3 8u | code 4 free-running 3.997 GHz, 0.32 V; at 8.0 GHz locks but the phase still drifts 0.6 ps per 2 ns after 25 ns |
| 9 | attempt 8 with Ctap 2 pF and R9 5 kohm | settled by 11 ns; locks 7.92 to 8.08 GHz (1 % steps) |
| 10 | attempt 9 with 24u and 32u switches | 32u at code 3 locks 7.84 to 8.16 GHz |
| 11 | attempt 10 at slow | core dies at 1.65 mA (free-running it decays, vtap already at 0.07 V) |
| 12 | attempt 10 with the pMOS at 12u | slow 2.28 mA, 0.17 V free-running; typ 3.2 mA, 0.33 V; fast 4.55 mA, 0.40 V |
| 13 | a follower replica (pMOS replica drain held one nMOS V_GS above vtap, 38 uA) | vtap settles at 0.41 V and the core at 1.2 mA, no oscillation; the narrow replica does not stand for 3 um fingers |
| 14 | attempt 12 at slow, Mig3 16u (vig lower) | code 2 locks at 8.0 GHz only, 0.17 V |
| 15 | attempt 12 at slow, replica sink 200 uA | 2.27 mA, code 2 locks at 8.0 GHz only |
| 16 | attempt 12 at slow, 16u switches | no lock from 7.76 to 8.16 GHz at code 2 |
| 17 | pMOS 15u at slow | 2.77 mA, 0.23 V free-running, code 2 locks at 8.0 GHz only (7.92 GHz drifts 2.05 ps) |
| 18 | attempt 17 with Mig3 4u (vig higher) | code 2 locks 7.92 to 8.0 GHz at slow |
| 19 | attempt 17 with Mig3 2u | core dies at slow |
| 20 | attempt 12 with a 1u replica (Mtap1, Mig1), so it carries its 140 uA | typ: vtap 0.20 V, 2.6 mA, 0.21 V free-running, core dies under injection at code 3 |
| 21 | attempt 20 with Mig3 24u (vig lower) | typ: no lock at code 3 from 7.76 to 8.0 GHz; slow: 1.93 mA, core dies |

Attempt 12 was the cell until this repair. Its bench figures were 2.00 % and 3.25 % at typ (3.04 mA),
1.00 % and 0.25 % at slow (2.13 mA) and 4.75 % and 4.00 % at fast (4.25 mA).

### Second scheme: the pair sets the current, a loop sets the tap

From attempt 22 on, every figure is a schematic run of the ILFD bench's deck (tank stand-in, vco_buf with the top level's
wire loads and injd dummy, cml_buf into the ADC load, monitor divider) with the cell under trial as a
netlist. "Free" is a 20 ns run at code 3 with the tank at its DC level, read over the last 3 ns (swing as
differential peak). "Steps" is the bench's staircase from 8.0 GHz in 1 % steps (16 ns, then 6 ns) with
the bench's lock rule; L marks a locked step.

| # | change | typ | slow | fast |
|---|---|---|---|---|
| 22 | pMOS 30u, pair gates from the far drains (600 fF, 10 kohm), DC from a vbn-mirrored diode, loop on the tap holding the drains at the diode's level | free: relaxes at about 70 MHz, drains rail to rail, 5.2 mA | free: relaxes, 3.5 mA | |
| 23 | 22 with the pair gates from the far coil nodes | free: none, 3.24 mA, tap 0.40 V, drains 0.47 V | free: none, 3.18 mA | |
| 24 | 23 with vig lower, or pMOS 16u, or varactor 30u | free: none (3.37, 3.14, 3.37 mA) | | |
| 24b | 23 with pMOS 12u | free: 4.44 GHz, 0.26 V, tap at its floor (0.13 V), drains 0.34 V, 3.5 mA | | |
| 25 | drains held at about 0.76 V, a fraction of vdd, through scaled sensing and a pMOS-input amplifier | free: 4.16 GHz, 0.15 V, 3.90 mA, tap 0.34 V | free: 4.05 GHz, 0.17 V, 3.85 mA, tap 0.23 V | |
| 26 | 25 with less mirror current | free: none, 2.69 mA | free: none, 2.68 mA | |
| 27 | pair 144u with 900 fF, drains at 0.85 V | free: 3.67 GHz, 0.10 V, 2.85 mA | | |
| 28 | 40 uA sink on the tap, varactor 60u or 45u | free: loop at its floor, tap 0.11 V, drains 1.06 V (the amplifier's tail collapses) | | |
| 29 | amplifier inputs scaled to about 0.5 V | free: 3.87 GHz, 0.36 V, 5.6 mA | free: 3.78 GHz, 0.33 V, 4.6 mA | |
| 30 | pair on a 260u/1u tail from vbn, its gates' DC from the drains' common mode | free: 3.74 GHz, 0.168 V, 3.03 mA, tap 0.35 V | free: 3.74 GHz, 0.169 V, 2.90 mA, tap 0.22 V | |
| 31 | 30 with pMOS 42u (varactor 30u or 60u), or 48u with the drains at 1.0 V | free: 0.046 V, tap 0.40 V | free: 0.016 to 0.020 V (42u), none (48u), tap 0.21 to 0.27 V | |
| 32 | 30 with varactor 30u | free: 4.02 GHz, 0.151 V, 3.03 mA, tap 0.34 V, drains 0.94 V; steps: none, the drains fall to 0.70 V within 15 ns of injection and the core stops | free: 4.02 GHz, 0.14 V, 2.88 mA, tap 0.22 V; steps: none (8.0 GHz drifts 2.4 ps) | free: 3.96 GHz, 0.11 V, 3.12 mA, tap 0.47 V |
| 33 | 32 with a 1:3 amplifier output mirror | steps: none, offset puts the drains at 1.07 V | | |
| 34 | 32 with a 40 uA sink and 67 uA amplifier | steps: none, 68 mV amplifier offset | steps: none | |
| 35 | amplifier loads 4u/2u, inputs 16u/1u, no sink; drains at 0.87 V, then 0.95 V | free: 0.08 V, then 0.15 V at 3.03 mA; steps: none at 0.87 V | | |
| 36 | 35 at 0.95 V with the switch bias about 0.08 V lower, or 16u switches | steps: locks at 8.0 GHz only, or nowhere | | |
| 37 | 35 with the switch bias between, 112 uA amplifier, 1 pF tap cap | steps: locks 7.92 and 8.0 GHz | steps: none | |
| 38 | 37 with a 10u varactor and 150 fF cap_cmim beside it | | steps: locks 8.0 GHz, 7.92 GHz drifts 3.2 ps, swing held at 0.16 V | |
| 39 | 38 with the switch bias raised (replica source 0.7u long) and 48u switches | steps: locks 7.84 to 8.0 GHz | steps: locks 7.84 to 8.0 GHz, 8.08 GHz drifts 32 ps | |
| 40 | attempt 39 in the ILFD bench | trim: code 1 no lock at 8.0 GHz, code 2 locks 8.00 to 8.08 GHz (1 % steps); stopped there | bench fails: code 4 swings 0.096 V free-running; 2.07 to 2.30 mA, tap 0.36 V, drains 0.67 to 0.77 V, the tail in triode (0.14 V) | |
| 41 | amplifier inputs 32u and scaled to a third | | free: 0.083 to 0.103 V, 2.0 mA, tap 0.37 V | |
| 42 | amplifier loads 16u/2u (the 4u/2u loads could not sink their current with the tap under 0.33 V) | | free: 0.158 to 0.207 V over the codes, 2.50 to 2.96 mA, tap 0.28 to 0.31 V, drains 0.73 to 0.80 V; steps at code 2: locks 7.92 and 8.0 GHz | |
| 43 | 42 with C9 at 450 fF | | steps at code 2: locks 7.92 and 8.0 GHz | |
| 44 | 43 with 64u switches | steps at code 3: locks 7.84 and 7.92 GHz, 8.0 GHz drifts 2.9 ps | steps at code 2: locks 7.84 to 8.0 GHz, 8.08 GHz drifts 65 ps | |
| 45 | 43 with the replica source 0.5u long (switch bias higher) | | steps at code 2: locks 7.92 and 8.0 GHz | |
| 46 | attempt 44 drawn with a replica of 4u fingers (ng=8) and 2-finger loads, in the ILFD bench | | bench fails: codes 6 and 7 swing 0.098 and 0.097 V free-running; 2.15 to 2.42 mA, tap 0.35 V, drains 0.66 to 0.78 V | |
| 47 | attempt 44 with the amplifier's tail doubled (about 225 uA), one 80 ns run locked at 8.0 GHz | code 2: tap 0.418, 0.433, 0.454, 0.470 V at 16, 30, 50 and 70 ns, current 2.90, 2.68, 2.38, 2.16 mA, drains held at 0.70 V, outp/outn 0.161 falling to 0.100 V | | |

Attempt 44 is the cell as drawn (one-finger replica and loads). Attempt 47 was not drawn.

## Results

The cell as drawn (attempt 44) was run once in the ILFD bench at each corner, schematic, by
`signoff sim signoff/kerfclk.toml ilfd --corner C`. The bench's figures come from its first step at
8.0 GHz (13 to 16 ns after injection starts), the swing at outp and outn from 16 to 20 ns of the ripple
run. These runs printed the pushing figures discussed below, before the bench's settling check was added.

| figure | typ | slow | fast |
|---|---|---|---|
| trimmed code | 2 | 1 | 2 |
| below_pct, % | 1.25 | 1.00 (still locked at the end of its staircase) | 1.00 |
| above_pct, % | 1.50 | 1.75 | 1.00 |
| ILFD supply current, mA | 3.00 | 2.76 | 3.14 |
| tap, V | 0.412 | 0.313 | 0.520 |
| drains' common mode, V | 0.716 | 0.678 | 0.821 |
| drain swing (one side, peak), V | 0.092 | 0.092 | 0.089 |
| outp/outn differential peak, V | 0.163 | 0.138 | 0.154 |
| inj and injd peak, V | 0.251 and 0.242 | 0.186 and 0.176 | 0.276 and 0.273 |
| free-running code 1 / 2 / 3, GHz | 4.017 / 3.958 / 3.911 | 4.008 / 3.939 / 3.884 | 4.010 / 3.957 / 3.915 |
| bench CPU with the ripple run, minutes | 20.1 | 17.7 | 18.3 |

The ILFD draws 3.00 mA at typ, 3.6 mW. In that window the current at slow and fast is within 8 % of
typ's, and the dummy load on injd swings within 4 % of inj at typ (6 % at slow, 1 % at fast).

These figures are not the settled state. The ripple run goes on to 80 ns, and over it the tap keeps
rising while the current and the swing fall:

| corner | tap at 16 to 20 ns, then 70 to 80 ns, V | current, mA | outp/outn at 76 to 80 ns, V |
|---|---|---|---|
| typ | 0.414, 0.466 | 2.97, 2.29 | 0.110 |
| slow | 0.317, 0.374 | 2.70, 2.10 | 0.101 |
| fast | 0.521, 0.548 | 3.13, 2.78 | 0.109 |

The runs printed a phase of 50.9 mrad (typ), 37.1 mrad (slow) and 45.7 mrad (fast) peak for 10 mV of
20 MHz, but the tap moved 40, 42 and 20 mV over the fitted period, and the fit reads that pull as
pushing. The bench now fits the tap's own drift first and prints no pushing figure while the tap
moves more than 1 mV over the window, so no pushing figure stands for this cell yet.

## Open

The lock rows are missed at every corner (1.25 % and 1.50 % at typ against the first cut's 2.00 % and
3.25 %), and the tap loop does not hold under injection. The switches' rectified current into the coil
nodes, drawn from the drains past the pair, comes back out of the tap, and the amplifier cannot sink
it. Even with its tail doubled (attempt 47) it sits at its limit with the drains at 0.70 V instead of
the 0.87 vdd it aims at, so the pair's tail node falls toward its triode edge, the tap creeps up and
the current falls by a ninth (fast) to a quarter (typ, slow) within 80 ns. Every figure of the bench, the lock edges included,
is read before that settles. The rectified current has to leave the tap through a path sized for it,
for example a large nMOS sink at the tap whose gate the amplifier drives, with the tail made smaller by
the same current so that the ILFD stays within 3 mA. Less rectified current (a lower switch bias or
narrower switches) costs lock range (attempts 36 and 43). Neither was finished.

The architecture's pair gates coupled from the far drains relaxed (attempt 22), so they are coupled from
the far coil nodes as in the first cut, and a tail holds the current because a fixed gate bias lets the
current follow the swing (attempt 29). The tap sits at 0.31 V at slow in the bench's window and 0.28 to
0.31 V free-running (attempt 42). A pMOS 40 % wider, as the design review's D2 asks, stops the core (attempt 31).

Nothing here was run at the temperature ends of the other corners, and the loop bench has not been run
with this cell. The loop bench's ILFD preset starts the cell's inner nodes from a warm run but not the
tap, which is a net of the top level now.
