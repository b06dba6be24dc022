# ILFD lock range

## Design

The ILFD core is the one described in the ILFD core latches note, with pMOS Colpitts sides, the
cross-coupled nMOS pair driven from the opposite coil nodes, gate-drain varactors and the 3-bit bank.
The injection path is what changed. The injection MOSFETs (M5, M6, now 16u/0.13u, ng=4) still sit from
drain to gate on each side as in "A Wide Locking Range Differential Colpitts Injection Locked Frequency
Divider" (Section III, Fig. 2), but their common gate node ig no longer sits on inj. A 300 fF cap_cmim
(C9) couples inj onto ig, and an rppd divider from vdd (33 kohm over 20 kohm, 23 uA) holds ig at
0.45 V at typ. With its source on the 0 V coil node the switch is then just below threshold at DC and
conducts on the peaks of the 8 GHz injection only, which is the behaviour the reference relies on.

The vco_buf cell is unchanged. Its `on` output carries the dummy load, which must now be two
sg13_lv_nmos w=16u l=0.13u ng=4 with drain, source and bulk on vss, one for each injection gate.

## Failure

With the switch gate DC-coupled to the buffer output (0.7 V) and its source on the 0 V coil node, the
switch was on at DC. It loaded the tank about as much as it injected, so a 4u switch was the largest
the core could carry and each code locked only about 0.7 % either side of twice its free-running
frequency. The codes sit about 1.5 % to 1.9 % apart, so at typ 8.0 GHz could fall between two codes.

## Attempts

Every figure is from a schematic run of the chain testbench at typ with code 3. The tank is a stiff
8 GHz source of 0.81 V differential peak at 0.50 V common mode into the injection vco_buf, whose `on`
output carries the matched dummies and 24.5 fF of wire on each output. The ILFD has both coils,
9.5 fF on each gate node and 11 fF on each drain, cml_buf drives the ADC load and a monitor cml_div2
sits on the drains. The bias cell supplies vbn and vcm. Each injection frequency is its own 70 ns
transient (trap, 2.5 ps step). A run counts as locked when, over the last 30 ns, the input to output
cycle ratio is 2.0000 within 1e-4, the two halves of the window differ by under 1 ps in phase and the
drains swing more than 0.1 V differential.

| attempt | switch, ig bias | free-running, GHz | locked at, GHz | not locked at, GHz |
|---|---|---|---|---|
| 13 | 8u, 0.40 V | 4.066 | 8.08 | 7.76, 7.92, 8.24 |
| 14 | 16u, 0.40 V | 4.016 | 7.92, 8.08 | 7.76, 8.24 |
| 15 | 32u, 0.40 V | 3.926 | 7.76, 7.84 | 8.16, 8.24 |
| 16 | 16u, 0.50 V | 3.988 | 7.76, 7.84 | 8.00 (ratio 1.9998), core stops at 8.04 and above |
| 17 | 16u, 0.30 V | 4.033 | none | 7.76, 7.84, 8.16 |
| 18 | 16u, 0.45 V | 4.003 | 7.80, 7.84, 7.88, 8.00, 8.12 | 7.76, 8.16, 8.20 |

Taking the switch off at DC roughly doubles the drain swing (0.17 V a drain against 0.12 V) at the same
3.2 mA, and the switch can then be four times wider. A bias of 0.40 V or below leaves the switch too
weak on the peaks. At 0.50 V it conducts enough on the swing of its own source to load the tank, and
above twice the free-running frequency the core stops. Attempt 18 is the cell as drawn.

## Results

The free-running frequencies come from 40 ns runs with the tank source held at its DC level, over the
last 15 ns.

| code | typ, GHz | slow, GHz | fast, GHz |
|---|---|---|---|
| 0 | 4.187 | 4.159 | 4.160 |
| 1 | 4.127 | 4.093 | 4.109 |
| 2 | 4.058 | 4.018 | 4.050 |
| 3 | 4.003 | 3.958 | 4.004 |
| 4 | 3.929 | 3.878 | 3.939 |
| 5 | 3.880 | 3.824 | 3.896 |
| 6 | 3.822 | 3.763 | 3.846 |
| 7 | 3.776 | 3.714 | 3.806 |

The steps are 1.2 % to 1.8 % at typ. The lock edges of the centred code, from the fixed-frequency runs
above, are given as the last locked and first unlocked frequency.

| corner | code | ILFD mA | vco_buf mA | lower edge, GHz | upper edge, GHz | about 8.0 GHz |
|---|---|---|---|---|---|---|
| typ | 3 | 3.19 | 3.51 | 7.80 to 7.76 | 8.12 to 8.16 | -2.5 %, +1.5 % |
| slow | 2 | 2.10 | 2.57 | none | none | core stops under injection from 7.84 to 8.16 GHz |
| fast | 3 | 5.01 | 4.60 | below 7.84 | above 8.16 | at least -2.0 %, +2.0 % |

## First cut, open points

The first cut failed at slow. Free-running, the core there swings only 0.06 V a drain on 2.1 mA, and once
the injection is applied the switch loads the tank on every peak and the oscillation dies (0.002 V at
every frequency tried from 7.84 to 8.16 GHz with code 2). With ig at 0.40 V (attempt 14) the core
survives at slow but is weak (0.03 V) and only pulled to a ratio of 2.0002 at 8.0 GHz. The core needs
more loop gain at slow before the injection can be made stronger. The ways in are more pMOS current at
slow (the pMOS at full V_SG gives 2.1 mA at slow and 5.0 mA at fast, so a current set from vbn would
help both ends) or an ig bias that tracks the nMOS threshold instead of vdd.

At typ the centred code locks 2.5 % below and 1.5 % above 8.0 GHz, short of 2 % on the upper side by
0.5 %. Its full range of about 4.5 % is wider than the 1.2 % to 1.8 % code step, so neighbouring codes
overlap at typ. The 2.75 % target has not been reached at any corner. The fast edges lie beyond the
points run (7.84 and 8.16 GHz) and were not searched further. Nothing here was run at slow cold or
fast hot, and the larger coil with less fixed capacitance has not been tried.

## Core biased from the bias cell

The core's gates now sit at vtap through the centre-tapped coil and the switch gates at vig, as the
ILFD core bias note describes. The switches are 32u (ng=8) and the core pMOS 12u. The lock range is
now measured by the ILFD bench. It drives vco_buf from a differential tank stand-in of 0.75 V peak at
typ (0.62 V at slow, 0.80 V at fast) and 0.495 V common mode through 50 ohm, with the top level's wire
loads and dummy gates, cml_buf into the ADC load, and the monitor cml_div2 and tspc_div32 on the
drains. The injection steps in frequency with a continuous phase. The first step lasts 16 ns, every
later one 6 ns, and a step counts as locked when the output's phase against half the injection moves
by less than 2 ps over its last 3 ns with at least 0.1 V differential peak. Trim counts dp and dn
directly, not tap_o, since tap_o would need a window of several hundred ns for each code. It walks
each code whose free-running frequency is within 3 % of 4.0 GHz out from 8.0 GHz in 1 % steps, keeps
the code whose locked midpoint is nearest 8.0 GHz, and then walks that code out in 0.25 % steps.

| attempt | change | typ | slow |
|---|---|---|---|
| 19 | 16u switch, vig from the bias cell, code 4 | locks 7.92 to 8.08 GHz (1 % steps) | |
| 20 | 24u switch | locks 7.76 to 7.92 GHz from a start at 8.0 GHz | |
| 21 | 32u switch | code 3 locks 7.84 to 8.16 GHz | core dies (9u pMOS) |
| 22 | 48u switch | code 3 locks 7.68 to 8.0 GHz, range moves down | |
| 23 | 32u switch with Mig3 4u (vig higher) | code 3 locks 7.84 to 8.16 GHz, smaller swing | |
| 24 | 32u switch, 12u pMOS (the cell as drawn) | see below | code 2 locks at 8.0 GHz only |

Results of the ILFD bench for the cell as drawn (schematic):

| corner | code | below, % | above, % | drain swing, V | drain common mode, V | ILFD mA |
|---|---|---|---|---|---|---|
| typ | 3 | 2.00 | 3.25 | 0.152 | 0.521 | 3.04 |
| slow | 2 | 1.00 | 0.25 | 0.069 | 0.523 | 2.13 |
| fast | 6 | 4.75 | 4.00 | 0.199 | 0.517 | 4.25 |

These figures come from the staircase decision that the bench used then. The ILFD bench lock
decision note describes the decision that replaced it, with the figures it reads for the same cell.

The trim runs reach 4 % either side, so an upper edge printed as 8.32 GHz in a trim line is that
limit, not the edge. At fast the trim found codes 3 to 6 locked at 8.0 GHz and code 6 centred. At typ
code 3 locks from 7.84 to 8.24 GHz in the trim and 2.00 % below, 3.25 % above in the fine run, so the
lower edge meets the limit with no margin. The bench takes about 7 CPU-minutes at typ, 6 at slow and
8 at fast.

## Open

The slow rows are missed by a wide margin, and the attempts at slow are in the ILFD core bias note
(14 to 19). At slow the injection reaches ig with 0.19 V of peak against 0.24 to 0.28 V at typ, and
the core swings 0.17 V differential free-running against 0.33 V at typ. Raising the core current
(attempts 15 and 17) raises the swing but not the lock range, and a higher switch bias stops the core.
The lock range at slow needs more injection per unit of tank current, which means either a larger
injection amplitude from vco_buf or a core that oscillates with less current at 125 C.
