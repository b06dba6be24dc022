# ILFD bench lock decision

## Design

The ILFD bench decides lock on the output's phase against half the injection, taken at every rising
zero crossing of dp - dn. A step counts as locked only after at least 20 ns at its frequency, when the
phase moves by at most 0.5 ps (peak to peak) within each of the last two 3 ns windows, the differential
peak is above 0.1 V in both windows, and the peak falls by no more than 3 % from the first window to
the second. 0.5 ps in 3 ns is 167 ppm, inside the 250 ppm of lock_division.

The trim runs every code in turn at 8.0 GHz in one transient (22 ns a code after 4 ns of start-up).
The codes that lock must form a run, and the trim takes its midpoint, the lower code of an even run.
The trimmed code's edges come from bisection. Each trial starts from the code's warm state, which is
the mean of every node of the bias cell, both buffers, the ILFD and the monitor cml_div2 over the last
2 ns of its trim step, set by .ic. The trial runs 2 ns at 8.0 GHz, ramps to its frequency over 1 ns
and holds it for 20 ns. The probes step out by 2 % until one fails and then halve the bracket down to
0.5 %, so every edge lies between a locked and a failed trial. A side still locked at 8 % is an
error.

## Failure

The design review of the corners work (R21) found that the earlier staircase decision failed both
ways at slow. It counted 8.02 GHz as locked while a 30 ns run there moved 1.2 to 1.5 ps every 3 ns,
it counted 7.92 GHz as unlocked 3 ns after a 1 % step while a fixed run at that frequency locks, it
printed the end of its staircase (-1.00 %) as an edge, and its swing threshold passed a falling
amplitude. The staircase held the first step 16 ns and every later one 6 ns, and a step passed with
less than 2 ps of phase movement over its last 3 ns.

## Cause

2 ps in 3 ns is 670 ppm, so a slow beat passed. 6 ns after a step is shorter than the pull-in near an
edge, where the phase settles with a time constant of about 5 ns (typ, code 4 at 8.0 GHz). The edge
search took the last locked step without asking for a failed one beyond it, and a fixed swing
threshold cannot tell a steady core from one that is collapsing.

## Attempts

All runs are schematic, `signoff sim signoff/kerfclk.toml ilfd --corner C -j 1` by hand, on today's
ILFD (vig and vtap from the bias cell). CPU is the sum of the bench's ngspice runs, on a machine
loaded to about 8 on 8 cores.

| # | change | typ | slow | fast |
|---|---|---|---|---|
| 1 | 20 ns dwell and the rules above; trim 8 ns + 20 ns a code; trials 4 ns lead, 2 ns ramp; probes doubling from 2 %, bisection to 0.25 % | codes 2 to 4 lock, code 3: 2.00 % below, 3.00 % above (7.82 GHz slips 0.65 ps/ns, 8.26 GHz 1.52 ps a window), 10.7 CPU-min | no code locks at 8.0 GHz (code 2 moves 1.70 ps a window), 3.7 CPU-min | |
| 2 | trim 4 ns + 20 ns a code, 2 ns lead, 1 ns ramp, bisection to 0.5 % | code 4 moves 0.59 ps in the first window while settling, so codes 2 and 3 lock, the trim takes 2, and it fails 1 % below (stopped) | | codes 3 to 7 lock, code 5: 3.00 % below, 5.50 % above, 10.5 CPU-min |
| 3 | trim 24 ns a code | codes 2 to 4 lock (stopped after the trim) | | |
| 4 | trim 22 ns a code, probes stepping out by 2 % | codes 2 to 4 lock, code 3: 2.00 % below (7.80 GHz moves 47.6 ps a window), 3.00 % above (8.28 GHz 57.9 ps), 8.8 CPU-min | no code locks at 8.0 GHz (code 2 moves 1.58 ps a window at 0.115 V, code 1 3.51 ps, the others swing under 0.06 V), 4.5 CPU-min | codes 3 to 7 lock, code 5: 3.00 % below (7.72 GHz 0.66 ps), 5.50 % above (8.48 GHz 7.45 ps with the swing falling 15.6 %), 9.8 CPU-min |

Attempt 2 showed that a code entered from its neighbour's lock can still be settling after 20 ns,
and that one such code moves the trim by a whole code. The logic will hold each code for 64 clk62
cycles (1 us), so the trim step is made longer than the 20 ns minimum. Near an edge the settling also
slows down (7.72 GHz at fast still moved 0.66 ps in a window after 20 ns while converging), so the
edges read up to one bisection step inside the asymptotic lock range.

## Slow corner

At slow no code locks at 8.0 GHz under these rules. A fixed run of code 2 at 8.0 GHz from rest
(48 ns) holds its phase within 4.4 to 5.9 ps from 15 ns to the end, with no slip, but the phase
wobbles by about 1.2 ps peak to peak with a period near 4.5 ns while the differential peak stays at
0.114 V. The rule reads the wobble as drift. `make ilfd-edges` found the same for every code at slow: each
fails at twice its free-running frequency, moving 0.86 to 1.45 ps in a window (`doc/ilfd-edges.md`). A wobble of that size is deterministic jitter on the ADC
clock, so we do not widen the rule for it. It belongs to the weak core at slow (design review R20),
and the rows stay pending at slow until the core is repaired.

## Every code

`make ilfd-edges` was run by hand at commit 338bd28. typ and slow ran to the end, and fast was
stopped after code 2 for lack of time, so `doc/ilfd-edges.md` has not been written yet (the script
that ran also lacked the bench's own lines, fixed since). The figures below come from the bench's
command logs (schematic). A code that locks at 8.0 GHz in the trim is searched about 8.0 GHz, and
any other code about twice its free-running frequency rounded to 10 MHz.

| code | free-running, GHz (typ) | locked, GHz (typ) | failed at, GHz (typ) | locked, GHz (fast) |
|---|---|---|---|---|
| 0 | 4.2024 | 8.1900 to 8.6100 | 8.1480, 8.6520 | 8.2798 to 9.1469 |
| 1 | 4.1196 | 8.0752 to 8.4872 | 8.0340, 8.5284 | 8.1965 to 8.9992 |
| 2 | 4.0523 | 7.9600 to 8.3200 | 7.9200, 8.3600 | 8.0704 to 8.8192 |
| 3 | 3.9970 | 7.8400 to 8.2400 | 7.8000, 8.2800 | not run |
| 4 | 3.9207 | 7.7200 to 8.0800 | 7.6800, 8.1200 | not run |
| 5 | 3.8713 | 7.6239 to 7.9722 | 7.5852, 8.0109 | not run |
| 6 | 3.8139 | 7.5156 to 7.8207 | 7.4774, 7.8589 | not run |
| 7 | 3.7679 | 7.4269 to 7.7285 | 7.3892, 7.7662 | not run |

At typ every code locks over 3.8 % to 5.0 % of its centre and each range overlaps its neighbours',
so 8.0 GHz lies inside codes 2 to 4 as in the trim. Code 3 reads 2.00 % below and 3.00 % above,
equal to the bench's own search. At slow no code locks even at its own centre (above). The run took
60.6 CPU-minutes at typ and 14.5 at slow.
