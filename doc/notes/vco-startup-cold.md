# Oscillator start-up at slow and cold

The core is an NMOS pair cross-coupled at DC and a PMOS pair whose gates are coupled to the opposite
tank nodes through 1 pF of cap_cmim (CP1, CP2) and biased from vpg through 10 kohm. The PMOS sources
share vtail, fed by the tail device MT. The bias cell sets vpg with a PMOS replica so that vtail sits
at a vss-referenced level (vtr, two NMOS gate-source drops) plus a small offset, whatever the PMOS
threshold does.

## Cause

In the first cut the PMOS gates sat on the opposite tank nodes at DC, so before the swing built up one
NMOS V_GS and one PMOS V_SG sat in series under the tail. At ss, 1.14 V and -40 C they added up to more
than the supply. The operating point had vtail at 1.118 V, the tail PMOS was a closed switch, and the
core carried 0.37 to 0.44 mA instead of 2 mA. In band 1 the oscillator did not start at vt = 0.3 V or
at mid-window.

## Fix

With the PMOS gates AC-coupled, vtail no longer carries the NMOS drop. Only vpg + V_SG sits under the
tail, and vpg comes from the replica. The tail device MT is now 800 um by 1 um (was 400 um by 0.5 um),
so it stays in saturation with about 0.2 V across it, and its mirror has an NMOS cascode so the
reference current does not follow vdd.

## Attempts

Every figure is from the vco bench with its loads, the bias cell beside the vco, at ss, 1.14 V, wcs.
Amplitudes are differential peak at the lock band, currents are the vco supply alone.

| attempt | change | -40 C | 125 C |
|---|---|---|---|
| 1 | first cut, PMOS gates on the tank | no start at vt = 0.3 V and 0.57 V in band 1, vtail 1.121 V at DC, 0.44 mA | starts |
| 2 | PMOS gates coupled and biased from vpg, 120 um PMOS | every band starts (operating point vtail 0.993 V, 1.32 mA; scratch runs 0.45 to 0.63 V) | not run |
| 3 | 40 um PMOS, MT 800/1 um, cascoded mirror (run slow2) | every band starts, 0.719 V, 1.80 mA, vtail 0.958 V | every band starts, 0.681 V, 1.94 mA, vtail 0.995 V (MT nearly in triode) |
| 4 | vtr lowered to 0.72 to 0.85 V (run slow3) | every band starts, 0.611 V, 1.72 mA, vtail 0.891 V | every band starts, 0.624 V, 2.25 mA, vtail 0.902 V |
| 5 | varactor level split from vtr, replica at 0.6 of the finger density (run slow4) | every band starts, 0.666 V, 1.77 mA, vtail 0.918 V | every band starts, 0.644 V, 2.26 mA, vtail 0.926 V |

Start-up no longer limits the design. What is left at slow is headroom for MT: vtail must sit above
the tank's common mode plus half the swing (about 0.55 + 0.33 V at -40 C), which leaves MT about
0.2 V at 1.14 V. There, MT's output resistance sets much of the supply pushing (see the note on the
varactor bias and pushing).
