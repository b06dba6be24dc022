# cml_div2 with bcs passives at ss

The second helper stage (xhdiv4g) and the monitor divider (xmdiv) are cml_div2 cells. Each latch
regenerates through its hold pair, and in the balanced state (both outputs equal) that pair's loop gain
is gm_h R_eff, where R_eff is the rppd load in parallel with the drain conductance of the hold and sense
devices. The divider only grows out of the balanced state when this product is above one. With ss
devices and bcs passives (1.14 V, 125 C, the crossing named slow_bcs) the stage did not divide at all:
its output swing was 0.002 V while the 8 GHz stage ahead of it divided with 0.239 V.

## Cause

The bcs passives take the load resistance from 380 ohm (slow, wcs passives) to 317 ohm. The tail
node sits at 0.11 V, below the tail device's saturation voltage of about 0.2 V, so the latch current
hangs on vcm and the clock pair and does not follow the constant-gm bias. The tail current rose by 9.5 %
(1.25 to 1.37 mA a latch) where the load fell by 17 %, and gm_h R_eff of the first cut fell from 1.10
to 0.99. The balanced state is then stable. The bench's 10 aC kick decays, and the stage never starts.

The failure is one of start-up, not of division. Given a 10 fC kick at slow_bcs, the first cut divides
with 0.36 V of master swing. The input is not short either, because the 8 GHz stage delivers 0.239 V
(0.255 V at slow) and the clock gates get 0.20 V differential peak (0.22 V at slow).

## Fix

The fix makes the four loads of cml_div2 3.0 um long instead of 2.4 um (w = 2 um), so gm_h R_eff is
1.17 at slow_bcs. A longer load answers a load that falls with the passives' corner directly, and it
leaves the current and the devices as they were. More tail current would have cost power we do not
have. The latch current is unchanged (2.88 mA a cell at slow_bcs, 3.11 mA at typ), and so is the power.
The output common mode drops by about 0.05 V. At slow the clock pair's V_DS in the balanced state falls
from 0.25 V to 0.20 V, just below its saturation voltage (0.22 V), and the bench still divides up to
11 GHz there.

With the new loads the cell was redrawn with wires (PMOS above NMOS, rails at top and bottom, master
then slave from left to right). Its netlist equals the labelled drawing device by device. Only the
ports and mp carry labels, because the benches kick mp by name.

cml_div2_8g does not share the cause. Its hold pair is weak on purpose (gm_h R_eff 0.93 at slow_bcs and
1.03 at slow), so it runs as a ring that locks to the 0.34 V clock from vco_buf. At slow_bcs its output
reaches 0.24 V within 2 ns of the bench's start, and it divides 3 to 10 GHz as it did at slow. It was
left as it is.

## Results

The divider bench runs the schematic (vco_buf from the tank stand-in, cml_div2_8g, cml_div2,
tspc_div8 and tspc_div4 with the top level's wire loads) over 3 to 12 GHz. "mA" is the supply current
of each cell at 8 GHz. The runs below are of the wired drawing. The labelled drawing with the same
loads gave identical tables at every corner and crossing (the runs ending in 2).

| corner | f_max_ghz | f_min_ghz | cml_div2_8g mA | cml_div2 mA | run |
|---|---|---|---|---|---|
| typ | 12.0 (top of the sweep) | 3.0 | 3.673 | 3.107 | /work/runs/div2/typ3 |
| slow | 11.0 | 3.0 | 2.922 | 2.642 | /work/runs/div2/slow3 |
| fast | 12.0 (top of the sweep) | 3.0 | 4.359 | 3.641 | /work/runs/div2/fast3 |
| slow_bcs (ss, bcs passives, 1.14 V, 125 C) | 10.0 | 3.0 | 3.188 | 2.882 | /work/runs/div2/slow_bcs3 |
| fast_wcs (ff, wcs passives, 1.26 V, -40 C) | 12.0 (top of the sweep) | 3.0 | 3.694 | 3.062 | /work/runs/div2/fast_wcs3 |
| ss, 1.14 V, -40 C | 10.5 | 3.0 | 2.394 | 2.019 | /work/runs/div2/slow_cold3 |
| ff, 1.14 V, 125 C | 12.0 (top of the sweep) | 6.0 | 4.538 | 4.006 | /work/runs/div2/fast_hot3 |

Where the sweep ends below 12 GHz, the 8 GHz stage fails first. At slow it divides 11 GHz with only
0.061 V of swing, so the last GHz there is thin. With the first cut, f_max was 10.0 GHz at slow (the note on
cml_div2 margin at slow) and 11.0 GHz at fast_wcs (/work/runs/div2/fast_wcs0). cml_div2_8g is unchanged,
so its upper limit moves by about a GHz with the input of cml_div2, which is its load.

In the ff crossing at 125 C and 1.14 V, cml_div2_8g does not divide 4 GHz of input (ratio 0.62, with
0.044 V of swing) and f_min is 6.0 GHz. The first cut fails there as well (ratio 1.13 in the bench's
deck at 4 GHz, /work/runs/div2/probe/c1), so this is a low-end limit of the 8 GHz stage and not a result
of the change. It lies below the oscillator's band (7.1 to 8.8 GHz over the corners), but it stays
open. In the same crossing cml_div2 draws 4.0 mA, above the 2.7 to 3.6 mA of the three corners. The
first cut drew the same (3.9 mA at 4 GHz in that deck), since the loads do not set the tail current.

## Attempts

All attempts ran the divider bench's deck at 8 GHz and slow_bcs with internal nodes saved
(/work/runs/div2/probe). "Master swing" is the differential peak of cml_div2's master latch in the
window named, and gm_h R_eff comes from the balanced operating point.

| attempt | gm_h R_eff | master swing | result |
|---|---|---|---|
| first cut, loads 2.4 um, 10 aC kick | 0.99 | 0.0024 V at 1 to 2 ns, 0.0014 V at 10 to 12 ns | never starts |
| first cut, 10 fC kick | 0.99 | 0.36 V from 1 ns | divides |
| first cut, ss with typ passives (reference) | not run | 0.0036 V at 1 to 2 ns, 0.039 V at 10 to 12 ns | grows slowly, about 1.3 times a ns |
| first cut at slow (wcs passives, reference) | 1.10 | 0.011 V at 1 to 2 ns, 0.33 V at 3 to 4 ns | divides |
| loads 2.6 um | not run | 0.0026 V at 1 to 2 ns, 0.054 V at 10 to 12 ns | ratio 1.41 over the window |
| loads 2.8 um | 1.11 | 0.0097 V at 1 to 2 ns, 0.42 V at 3 to 4 ns | divides, bench 3 to 10 GHz |
| loads 3.0 um (kept) | 1.17 | 0.060 V at 1 to 2 ns, 0.45 V at 2 to 3 ns | divides, bench 3 to 10 GHz |

The growth rate changes steeply near gm_h R_eff = 1.05, so 2.8 um left about the margin that the first
cut had at slow. We kept 3.0 um for the extra 5 %. With 2.8 um the bench gave f_max of 10, 12, 11, 12
and 12 GHz at slow_bcs, fast_wcs, slow, typ and fast (runs slow_bcs1, fast_wcs1, slow1, typ1 and fast1
in /work/runs/div2).

| gm_h R_eff of cml_div2 | slow_bcs | slow | typ | fast | fast_wcs |
|---|---|---|---|---|---|
| loads 2.4 um | 0.99 | 1.10 | 1.24 | 1.37 | 1.43 |
| loads 2.8 um | 1.11 | 1.23 | 1.39 | 1.53 | 1.60 |
| loads 3.0 um | 1.17 | 1.29 | 1.46 | 1.61 | 1.68 |

The monitor divider is driven by the ILFD's drains. The ILFD bench at typ with the new cell gives
2.0 % below and 3.5 % above (/work/runs/div2/ilfd_typ, labelled drawing), and in its free-running
run tap_o toggles at 61.8 MHz against 4.017 GHz on the drains, about 1/64 over three periods. That bench has no tank
amplitude for slow_bcs, so the monitor at that crossing is covered only through the second helper
stage of the divider bench, whose input is the smaller of the two.
