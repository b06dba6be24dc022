# ILFD core bias

## Design

The two ILFD coils are now one centre-tapped coil between gp and gn (coil_ilfd with ports a, b, tap
and vss). Each half is the first cut's 3.8 nH with Q = 10 at 4.0 GHz, and the halves are not coupled,
so the differential tank is unchanged. The tap sits at vtap from the bias cell, which puts the DC gate
voltage of both core pMOS at a replica level instead of vss. A 2 pF cap_cmim (Ctap) holds vtap at the
8 GHz common mode that the injection puts on the coil.

| net | source | in the ILFD bench, V (typ, slow, fast) |
|---|---|---|
| vtap | pMOS diode Mtap1 (0.35u/0.13u) against a 140 uA sink (Mtap2) from vbn | 0.154, 0.112, 0.216 |
| vig | nMOS diode Mig3 (8u/0.13u) at 5 uA, stacked on a copy of vtap (Mig1, Mig2) | 0.436, 0.415, 0.448 |
| ig | vig through R9 (5 kohm), inj coupled in through C9 (300 fF) | |

The injection switches (M5, M6) have their sources on the coil nodes, so their gate-source bias is
vig - vtap, an nMOS V_GS at the same body bias as Mig3, and it no longer depends on vdd. In the
bench it is 0.28 V at typ, 0.30 V at slow and 0.23 V at fast, below conduction at every corner.

Note that the replica does not set the core current in the cell as drawn. Mtap1 cannot carry the
140 uA of Mtap2 even at full V_SG, so Mtap2 falls into triode and vtap sits at 0.05 V in the bias
cell alone. In the ILFD the switches' subthreshold current into the coil lifts the tap to 0.11 to
0.22 V. The core pMOS therefore still runs at nearly full V_SG, with 2.13 mA at slow, 3.04 mA at typ
and 4.25 mA at fast (the first cut had 2.1 and 4.9 mA). The same holds for the copy vtc, so vig sits
one V_GS above a level near vss, not above the real tap.

## Failure

In the first cut each coil returned its gate node to vss. The pMOS ran at the full V_SG, so nothing
set the core current: 2.1 mA at slow and 4.9 mA at fast, and -2.8 %/V of pushing. The injection gate
came from an rppd divider on vdd, which at 125 C put the switch above threshold at DC, so at slow
the core stopped as soon as the injection was applied.

## Cause

The core pMOS (9u in the first cut) only sustains oscillation when it is driven hard, near the edge of
triode with its drain at the nMOS pair's V_GS (about 0.52 V). A diode replica runs in saturation with
V_SD = V_SG, so the ratio between the replica and the core current moves with the corner. Wider pMOS
devices that run in saturation at a lower V_SG did not start at the same current (attempts 6 and 7).

## Attempts

Every figure is from the ILFD bench's decks (vco_buf from the tank stand-in, both top-level loads, the
monitor divider) at typ unless marked, schematic, trap with a 2.5 ps step.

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

Attempt 12 is the cell as drawn. Its figures at the corners are in the ILFD lock range note.

## Open

R4 is not fixed. The core current still spreads from 2.1 mA at slow to 4.25 mA at fast, since the
replica has run into the rail and the core only oscillates near triode at high V_SG. A replica that copies the core's V_SD and finger width, with a
loop that holds its current at the reference, is the way to a current that holds over corners. It
needs a replica of about a third of a side (one 3 um finger) or a low-current regulation loop, and it
was not finished here.
