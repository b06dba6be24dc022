# Oscillator varactor bias, supply pushing and bank scaling

## Varactor on the tank

Each sg13_lv_nmos varactor (rfmode=1) has drain and source on vt and its gate coupled to its tank node
through 0.8 pF of cap_cmim. The gate is biased from vvar through 5 kohm of rppd. vvar comes from the
bias cell, where an NMOS stack (Mvr4 on Mvr5, 10 uA) puts vvr at 0.82 to 0.94 V and 100 kohm with 2 pF
filters it below 1 MHz. The upper device of the stack has its source near mid-window and its bulk on
vss, as the varactor has, so the C-V step moves with the varactor's own threshold.

The first cut put the gates straight on tp and tn. The varactor then only inverted for vt below about
0.5 V: band 8 moved 179 MHz from 0.3 V to 0.6 V and 14 MHz from 0.6 V to 0.9 V at typ, and the high
codes nearly stopped at 0.3 V (0.01 to 0.04 V of amplitude) because the half-inverted channel is lossy.
The second cut coupled the gates and biased them from vtail, which moved 0.26 V per volt of supply and
pushed the oscillator by -323 MHz/V.

The level has to be high. The step sits at vt = vvar - V_th of the varactor with about 0.6 V of body
bias, so a vvar of 0.72 to 0.85 V (attempt 4 below, vvar equal to vtr) put it below mid-window, and
K_v at mid-window fell to 91.5 MHz/V at fast and -40 C. A separate stack keeps vvar near the old level
while vtr, which sets the tail's headroom, stays low. Its PMOS feed (Mvr3) runs in weak inversion so
that it stays saturated with 0.2 V across it at 1.14 V.

## Supply pushing

The first cut's -323 MHz/V was not mainly the varactor. With the varactor gates forced to 0.6 V, where
the varactor barely tunes (K_v 49 MHz/V), the attempt-2 circuit still pushed -258 MHz/V at typ and 27 C.
The frequency follows the core current, at about -178 MHz/mA with an ideal tail source and the 120 um
PMOS pair. The PMOS gate capacitance is coupled across to the other node and switches between on and
off over the cycle, so its mean value follows the swing. A 60 um pair gave -121 MHz/mA and a 40 um pair
-84 MHz/mA, both before the range was centred again. The pair is now 40 um, and CF grew from about
54 fF to 150 fF to take the place of the lost capacitance.

The current follows the supply three ways: MT's output resistance, the mirror's reference (MB, now
cascoded by MBC from vvar), and the bias core, whose vbn moves 3 mV for 60 mV of supply (50 mV/V).
The last one also moves every level derived from vbn and vbp, vvar among them. The bias core is shared
by every block and is not changed here. A cascoded core would remove the largest remaining term.

Pushing at the lock band, from the vco bench (vt at vdd/2 with vdd raised 60 mV on both cells):

| attempt | change | typ -40 / 125 C | slow -40 / 125 C | fast -40 / 125 C |
|---|---|---|---|---|
| 1 | first cut, varactor gates from vtail | -323 (27 C) | | |
| 2 | PMOS gates coupled, varactors and off bank at vvar (run typ1) | -287.9 / -449.0 | | |
| 3 | 40 um PMOS, MT 800/1 um, cascoded mirror, off bank at vtail (run slow2) | | -108.1 / -324.3 | |
| 4 | vtr lowered to 0.72 to 0.85 V, vvar equal to vtr (runs typ3, slow3, fast3) | -36.9 / -151.4 | -63.8 / -181.7 | -42.8 / -143.7 |
| 5 | vvar from its own stack, replica at 0.6 of the finger density (runs typ4, slow4, fast4) | -110.4 / -224.7 | -135.1 / -256.5 | -106.5 / -229.1 |

Figures are MHz/V. Attempt 4 split at typ and 27 C into -28 MHz/V from the vco's own supply and the
rest from the bias cell's. In operating-point runs of attempt 5's varactor stack, vvar moves 0.10 to 0.28 V per volt of
supply across the corners (hot is worst), since its 10 uA comes from vbn.
Attempt 5 trades some of attempt 4's pushing for a usable K_v (see the note on the gain spread).

## Off bank bias

An off bit lifts its switch's drain and source to reverse-bias the junctions. The first cut lifted them
to vdd, which moves the junction capacitance with the supply (about 50 MHz/V at code 0 by estimate).
Taking them from vvar, as the earlier unfinished change did, draws the bank's charge (up to 0.64 pC
when bit 3 turns off) from a node behind 100 kohm, which would hold vvar some 0.25 V low for about
1 us after every band step of the search. They now come from vtail, which carries the core current and
moves about 0.11 V per volt of supply.

## Start-up settling of the varactor level

When the oscillator starts, the tank's common mode falls by about 0.12 V (0.61 V at the operating
point, 0.49 to 0.55 V while running). The coupling caps pass that step to the varactor and PMOS gates,
whose bias resistors then draw the charge back from vvar and vpg. vvar sags by 40 to 55 mV and
recovers with the 200 ns of its filter, longer than the bench's 24 ns runs. A 200 ns run at typ and
-40 C in band 8 (vt = 0.6 V) showed how much that matters:

| time | frequency | vvar | vpg | amplitude |
|---|---|---|---|---|
| 9 to 12 ns | 8.0197 GHz | 0.816 V | 0.105 V | 0.716 V |
| 100 to 103 ns | 8.0257 GHz | 0.822 V | 0.157 V | 0.759 V |
| 197 to 200 ns | 8.0219 GHz | 0.832 V | 0.161 V | 0.762 V |

The two sags pull the frequency in opposite directions, so the bench's frequencies are within 6 MHz of
the later ones. The amplitude reads about 6 % low, because vpg, and with it vtail, comes back within
100 ns. vvar is still 40 mV below its operating point (0.87 V) at 200 ns.

In the loop bench that drift lands inside the trim and lock runs, which last 12 to 50 ns. A 300 ns run
of the loop's oscillator deck (band 9, vt = 0.6 V, typ, schematic) moved 7 MHz between 36 and 296 ns,
about 1 MHz in a ten-cycle window, most of the 1.25 MHz that the harmonic row allows. The filter
kept its 0.8 MHz pole with a tenth of the resistance and ten times the capacitance (Rvar1 10 kohm,
Cvar1 20 pF), and Cpg1 went from 1 to 10 pF. The same run then stayed within 0.7 MHz from 20 ns on:

| time | 100 kohm, 2 pF, 1 pF | 10 kohm, 20 pF, 10 pF |
|---|---|---|
| 36 ns | 8.01144 GHz, vvar 0.828 V, vpg 0.120 V | 7.99334 GHz, vvar 0.865 V, vpg 0.129 V |
| 100 ns | 8.01053 GHz, vvar 0.833 V, vpg 0.140 V | 7.99286 GHz, vvar 0.866 V, vpg 0.136 V |
| 296 ns | 8.00435 GHz, vvar 0.848 V, vpg 0.143 V | 7.99360 GHz, vvar 0.868 V, vpg 0.142 V |

The two capacitors take about 20,000 um2 of MIM.

## Bank scaling

Bits sized as one switch of 2^k times the width with 2^k fingers did not scale. The kit computes the
outer source area of a multi-finger device once per device, so wide switches carried less junction
capacitance per unit of width. The steps then alternated between about 75 and 105 MHz at typ. Each
bit is now 2^k copies of one unit (two 24 fF cap_cmim, a 16.6 um switch and two 20 kohm rppd bias
resistors), and the steps come out even at 62 to 76 MHz across the 16 bands.
