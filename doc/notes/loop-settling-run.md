# Settling run: step size and length

## Failure

The settling run now comes from the top level, with pfd_cp (disabled) and the wire loads in it, and
is judged from the detector's null instead of its own final mean. At typ it missed the 5 % row: the
loop overshoots the null by about 0.04 cycle and then creeps back with a time constant near 0.8 us,
so the worst error over the last ten cycles is still a large share of the quarter-cycle start.

We also tried to pay for the longer run with a stand-in tank, a carrier that is present only near
each sampling edge so that the step can grow to 25 ps in between. A comparison against the full
carrier at 2.5 ps at typ showed that the stand-in moves the settled phase, so it is not used.

## Cause

The slow mode is the filter's zero (R C1 = 20 kohm x 21 pF, 420 ns) sitting close to the crossover
while K_pd was 0.163 uA/rad, less than half of the plan's 0.375 uA/rad. The lower the crossover, the
larger and slower the tail that the zero leaves.

The stand-in fails because the sampler's held value depends on the whole tracking phase (2 ns with
ck high), not only on the last few hundred ps before the edge. The complementary switches and the
hold capacitors see the full tank swing while tracking, and what they carry into the hold changes
when the swing is missing for most of that phase.

## Runs

All at typ, schematic, loop bench decks of commit 2fdd06e (first-cut sspd and pfd_cp, K_pd
0.163 uA/rad, pump offset -62 nA); phases are cycles of the 8 GHz carrier from the detector's null.

| run | what | end of run | worst of last ten | CPU |
|---|---|---|---|---|
| 1 | stand-in (carrier from 400 ps before to 100 ps after each edge, 150 ps fades, 25 ps steps between), 0.6 us | -0.0273 | 11.1 % | 365 s |
| 2 | as 1, 1.0 us | -0.0221 | 8.9 % | 549 s |
| 3 | full carrier, 2.5 ps steps, 1.0 us | -0.0344 | 13.8 % | 1893 s |
| 4 | stand-in with 1.0 ns lead, 0.4 us, against run 3 | 0.007 apart at 0.4 us, 0.016 at most | | 410 s |
| 5 | stand-in with 400 ps lead at 2.5 ps steps throughout, 0.4 us, against run 3 | 0.014 apart at 0.4 us, 0.027 at most | | 885 s |

Run 5 keeps the envelope and removes the long steps, and it differs from the full carrier as much
as run 2 does, so the envelope and not the step moves the result. A lead long enough to cover the
tracking phase would save under a third of the run.

## Fix

The settling run uses the full carrier at 2.5 ps. The sspd repair raised K_pd to near the plan's
value (see the note on the detector gain), which moves the crossover away from the zero. With it the
same 1 us run at typ (K_pd 0.356 uA/rad, offset +13.6 nA, lean pfd_cp) settled within 0.026 cycle of
the null after 30 cycles and gave 1.43 % over its last ten cycles, 1223 CPU-s. The worst of the ten
cycles before cycle 100, 125, 150 and 200 was 0.64, 0.10, 0.51 and 1.07 %: a residual creep of about
0.003 cycle (0.4 ps) over the run sets the figure once the loop has settled.

Runs of 0.6 us with all repaired blocks (typ5, slow5 and fast4, schematic) gave the worst of the ten
cycles before cycle 60, 80, 100, 112 and 149 as 2.87, 2.34, 1.81, 1.56 and 0.95 % at typ, 2.60, 2.23,
1.53, 1.41 and 0.90 % at slow, and 1.30, 2.14, 2.82, 3.15 and 3.90 % at fast, where the lock point
creeps away from the null by about 0.01 cycle. The run was then cut to 0.45 us (112 cycles) to save about 200
CPU-s a corner, and at fast it read 3.20 % there while its ten-cycle mean still moved away from the
null (+0.0031 cycle at cycle 60, +0.0077 at cycle 112).

## Stop rule

The run no longer has a fixed length. ngspice runs in pipe mode and pauses every ten reference cycles
from cycle 60 on, the bench reads the phases so far, and the run ends once the mean error of the last
ten cycles has moved by less than 0.4 % of the start (0.001 cycle, 0.125 ps) over the last 20 cycles.
A run that has not stopped moving by cycle 200 gives no figure. The limit is a count of cycles, so a
loaded machine changes the CPU time and not the result.

| corner | stopped at cycle | ten-cycle mean at the end | moved over the last 20 cycles | settled_pct | CPU |
|---|---|---|---|---|---|
| typ | 120 | -0.00328 | +0.00097 | 1.391 % | 1498 s |
| fast | 150 | +0.00970 | +0.00093 | 3.951 % | 1700 s |

Figures from the loop bench on schematics (runs typ1 and fast1 of this change), slow not run. The CPU
times were taken on a machine loaded about 11 times over its 8 cores, where the oscillator fit took
2.25 times its time in the README's table, so the runs would take about 11 and 12.6 CPU-minutes on
an idle machine. At typ the mean creeps toward the null, so the figure only falls with a longer run.
At fast it still creeps away from the null when the run stops (see the note on the settled offset at
fast).

The settling run has since moved to a carrier that swings fully through the sampler's whole track
phase, with 2.5 ps steps only around the clock edges. Its cycles agree with the full carrier's, and
the earlier stand-in's error came from leaving out part of the track phase
(`doc/notes/settle-carrier-window.md`).
