# ILFD core bias: a core of pMOS current sources

These attempts (48 to 54, after the 47 of the tap-loop note) looked for a way to set the ILFD's
current that survives injection at slow. The one that works, attempt 53, meets both lock rows at
typ, slow and fast, but it does so by taking the pMOS gates off the coil nodes and onto vbp. The pMOS
are then plain current sources, and the oscillation comes from the nMOS pair alone, so the cell is no
longer the pMOS-core Colpitts divider that the specification names (the reference paper's Section II,
where the pMOS gate sits on the coil and the varactor between its gate and drain). It is kept on a
work branch and out of the design until the topology is settled. The cell in `cells/ilfd.sch` is the
one that `doc/notes/ilfd-core-bias.md` describes.

## The cell of attempt 53


Each ILFD side is fed by a pMOS current source (M1, M2, 270u/1u, ng=27) whose gate is the bias cell's
vbp. The bias cell's own vbp diode is 8u/1u, so each side carries a fixed multiple of the bias
reference and the core current follows the bias cell at every corner. The nMOS pair, the varactors
and the bank are as before, the injection switches are 48u (ng=12), and the pair's gates still take their DC from
their own drains through R1 and R2, so the drains sit at the pair's V_GS (about 0.51 V).

The current sources sit in saturation with 0.62 to 0.77 V across them, so they hardly load the tank. The
former core pMOS had its gate on the coil node, which swings in phase with its own drain, so its gm
was a loss. That is why it only oscillated with its gate near vss, deep in triode, and why its
current could not be set by a replica (see the attempts below). With the gate on vbp the loss is
gone. At slow the drains now swing 0.33 V differential at 3.0 mA, where the former cell gave 0.11 V
at 2.1 mA.

The coil's centre tap still sits at vtap from the bias cell, and the injection gate at vig. Neither
sets the current any more, so the rectified switch current that lifts the tap (0.16 V at code 0 to
0.23 V at code 5 at typ) no longer moves the core. That cell gains the port vbp.

The architecture's plan had the cross-coupled pair set the current from a tail and a slow loop drive
the tap. That loop could not sink the switches' rectified current, so the current fell by up to a
quarter within 80 ns (tap-loop note, attempt 47). With the current set at the top of each side,
nothing has to hold the tap, and the loop and its tail are not needed. The dummy on injd (two 16u gates,
sized for the 16u switches of an earlier cut) was not changed with the switches, so inj and injd load
the buffer unequally, as they already did with 32u switches.

| port | use |
|---|---|
| vdd, vss | supply |
| vbp | pMOS bias from the bias cell, for the current sources |
| inj | injection from vco_buf |
| vig | injection gate bias from the bias cell |
| k0, k1, k2 | bank code, code 0 is the highest frequency |
| gp, gn | coil nodes |
| dp, dn | outputs |

## Results of attempt 53

The cell was run once in the ILFD bench at each corner, schematic, by `signoff sim
signoff/kerfclk.toml ilfd --corner C --out /work/runs/ilfd2/d1_C -j 1`. The slow and fast runs were
started from a copy of the worktree whose ilfd netlist is the same device for device. Current, drain
swing (one side, peak) and tap are read over the last 3 ns of the trimmed code's trim step. CPU is the
sum of the bench's ngspice runs on a machine shared with other jobs.

| figure | typ | slow | fast |
|---|---|---|---|
| codes locked at 8.0 GHz in the trim | 0 to 5 | 0 and 1 | 0 to 7 |
| trimmed code | 2 | 0 | 3 |
| locked, GHz | 7.64 to 8.40 | 7.84 to 8.20 | 7.60 to 8.60 |
| below_pct, % | 4.50 | 2.00 | 5.00 |
| above_pct, % | 5.00 | 2.50 | 7.50 |
| ILFD supply current, mA | 2.74 | 3.00 | 2.66 |
| drain swing, V | 0.164 | 0.169 | 0.158 |
| drains' common mode, V | 0.508 | 0.520 | 0.489 |
| tap, V | 0.187 | 0.170 | 0.197 |
| bench CPU, minutes | 11.7 | 11.2 | 12.3 |

The current holds within 0.03 mA over the whole 180 ns trim run at every corner and every code, so
the figures are the settled state. Slow and fast sit 9.5 % above and 2.9 % below typ, because the
bias cell's own reference moves that much. The ILFD draws 3.3 mW at typ.

Both rows are met at every corner, but slow meets the lower edge with no margin. At slow the
trimmed code locks over 4.5 %, against 9.5 % at typ and 12.5 % at fast, which fits the smaller
injection at the switch gates there (0.19 V against 0.24 to 0.28 V at typ in the ILFD lock range
note, on the former cell, not measured again here). Nothing here was run at the
other temperature ends, the loop bench has not been run with this cell, and the ILFD's pushing at
20 MHz has not been measured.

## Attempts with a current-limited core

These attempts are numbered after the 47 of the tap-loop note. Each is a schematic run of the ILFD bench (`signoff sim signoff/kerfclk.toml ilfd --corner C
-j 1`) or of a 16 ns screening run cut from the bench's trim deck (injection at 8.0 GHz from 0 ns,
code 0, read over its last 2 ns).

| # | change | result |
|---|---|---|
| 48 | shared pMOS tail (600u/1u on vbp, 2 pF to vdd) on the sources of 24u core pMOS | slow: no code oscillates (0.005 to 0.007 V differential), 4.6 CPU-min (`/work/runs/ilfd2/a1_slow`); screening: 2.27 mA, tail node 0.97 V, so the tail is at its triode edge and the core pMOS at 0.87 V of V_SG |
| 49 | attempt 48 with 18u core pMOS | slow: no code oscillates (0.005 to 0.007 V), 2.10 mA at DC, 4.8 CPU-min (`/work/runs/ilfd2/b1_slow`) |
| 50 | screening of the cell in main at slow, code 0 | 0.075 V at 4 to 6 ns falling to 0.010 V at 14 to 16 ns, 2.17 mA |
| 51 | screening: core pMOS replaced by 300u/1u current sources on vbp | slow: 0.368 V differential, 3.33 mA, drains at 0.52 V |
| 52 | current sources 270u/1u | typ: codes 1 to 5 lock, code 3 4.00 % below, 5.00 % above, 2.74 mA, drain swing 0.169 V, 14.5 CPU-min (`/work/runs/ilfd2/c1_typ`); slow: codes 0 to 2 lock, code 1 1.50 % below (7.84 GHz moves 0.69 ps a window), 2.00 % above, 3.00 mA, 0.175 V, 11.7 CPU-min (`/work/runs/ilfd2/c1_slow`) |
| 53 | attempt 52 with 48u switches | slow: codes 0 and 1 lock, code 0 2.00 % below, 2.50 % above, 3.00 mA, 0.169 V, 11.2 CPU-min (`/work/runs/ilfd2/d1_slow`); typ and fast in the results |
| 54 | attempt 52 with C9 at 450 fF | stopped in the trim to free a simulator for attempt 53, no figure |

Attempts 48 and 49 show the cause of the old cell's trouble. Once anything takes V_SG away from the
core pMOS, its gm per mA rises and the core dies, even at 2.3 mA. Attempt 51 takes the pMOS gate off
the coil node instead, which removes that loss and lets a plain mirror set the current. Wider switches
(attempt 53) move every code down by about one code and widen each code's range at slow from 3.5 % to
4.5 %. Attempt 53 is the cell on the work branch.
