# Settling run: windowed carrier

## Design

The settling run and its own null drive the tank from the Verilog-A carrier (`model/vco_carrier.va`),
whose phase comes from `$abstime` and does not depend on the step. So the 2.5 ps step that keeps the
transistor tank's numerical frequency shift equal across runs is needed here only where the
transistor blocks switch. The carrier now swings fully through the sampler's track phase (ck high),
from 300 ps before ck rises (the antiphase dummy's edge) to 100 ps after ck falls (the sampler's),
with 100 ps raised-cosine fades either side. Through the rest of the hold phase the tank sits at its
common mode behind the same 10 ohm. The model bounds the step with `$bound_step`, which OpenVAF
compiles and ngspice honours:

| span | step |
|---|---|
| from 300 ps before each edge of the source (fb and refbuf switch there) or from the fade-in, whichever is earlier, to 300 ps after each edge of ck | 2.5 ps |
| the rest of the track phase | at most 20 ps |
| the hold phase | at most 40 ps |

The edges of ck are placed from the reference run (the circular mean of its last ten cycles), and a
run fails if any edge of ck after refbuf's start sits less than 50 ps inside the full swing. At typ the
fine spans start 477 ps before each edge of ck, and a reference cycle takes about 750 steps against
1612 on the full carrier. The detector fit keeps the full carrier, since the detector bench shares it.

## Attempts

The first attempt carried the carrier only around each edge of ck (300 ps before to 100 ps after,
100 ps fades) and let the step grow to 20 ps elsewhere. Its own null moved 0.12 ps and its K_pd rose
by 9.5 % at typ, so the settling run closed a faster loop than the one it stands for. Held-vc pairs on
the same fits (typ, schematic around the model oscillator) found the cause:

| held-vc pair | own null from ck's falling edge (ps) | K_pd (uA/rad) | CPU (s) |
|---|---|---|---|
| full carrier, 2.5 ps | -29.873 | 0.719 | 47 |
| carrier 300 ps before each edge (first attempt) | -29.754 | 0.787 | 20 |
| the same with the carrier kept through the hold phase | -29.754 | 0.787 | 37 |
| the same with the carrier kept through the track phase | -29.873 | 0.719 | 38 |
| carrier from 600 ps before each edge | -29.844 | 0.769 | 25 |
| carrier from 1000 ps before each edge | -29.829 | 0.752 | 35 |
| carrier from 1400 ps before each edge | -29.828 | 0.737 | 44 |
| carrier through the track phase, 2.5, 5, 10, 20 or 40 ps steps there | -29.873 to -29.877 | 0.718 to 0.719 | 25 to 33 |

The carrier in the hold phase changes nothing (the currents agree to 0.1 nA), while every nanosecond
of the track phase without it raises K_pd by about 0.043 uA/rad. The held value depends on the whole
track phase, as the earlier stand-in found (`doc/notes/loop-settling-run.md`), and not only on the
last few track time constants before the edge. Through the track phase the carrier tolerates long
steps: the truncation error keeps them near 18 ps with the 20 ps bound, and the null stays within
0.004 ps.

## Runs

One script per corner ran the loop bench's reference run, oscillator fit and detector fit, then the
own null and the settling run of each deck on the same fits (schematic around the model oscillator,
this host, shared with other benches at a load of 3 to 8 on 8 cores, so CPU compares only within a
corner's runs).

| corner, deck | own null from ck's falling edge (ps) | K_pd at own null (uA/rad) | cycles | projected (%) | settled_pct | settling run CPU (s) | own null CPU (s) |
|---|---|---|---|---|---|---|---|
| typ, full carrier at 2.5 ps | -29.873 | 0.719 | 170 | 0.170 | 1.172 | 1103 | 47 |
| typ, first attempt | -29.754 | 0.787 | 160 | 0.096 | 1.112 | 597 | 20 |
| typ, carrier through the track phase | -29.877 | 0.719 | 150 | 0.123 | 1.405 | 370 | 28 |
| slow, full carrier (clean-clone run of e5f0d30) | -45.22 | not printed | 190 | 0.006 | 1.353 | 1176 | 48 |
| slow, first attempt | -45.171 | 0.599 | 180 | 0.002 | 1.388 | 667 | 22 |
| slow, carrier through the track phase | -45.219 | 0.572 | 190 | 0.004 | 1.354 | 495 | 27 |

The full-carrier typ run repeats the README's figures (1.172 %, own null -0.70 ps from the transistor
null at -29.17 ps). The slow row of e5f0d30 comes from the loop bench in that clean-clone run, where
its runs shared the machine with the other benches. On the adopted deck the settling run costs 0.34
of the full carrier's CPU at typ and the own null 0.6.

At typ the error of every cycle from its own null agrees with the full carrier's within 0.016 % of the
start (the largest difference at cycle 24, under 0.01 % over the last 20 cycles), and the two own nulls
lie 0.004 ps apart. The settled figures still differ, because the stop rule ended the new run 20 cycles
earlier. At cycle 150 the three projections spread over 0.194 % of the start on the new deck and
0.225 % on the full one, against the rule's 0.2 %, so a difference of 0.01 % in the ten-cycle means
decides it. The worst of cycles 141 to 150 is 1.405 % on the new deck and 1.395 % on the full one,
so lock_settled at typ reads 0.23 % of the start higher only because it stopped sooner. At slow
both decks stopped at cycle 190, and the figures agree within 0.001 %.

The whole loop bench at typ on the adopted deck (`signoff sim ... loop --corner typ` at commit
4ee4df5, this host, three cores) gave settled_pct 1.405 % after 150 cycles, its own null 0.705 ps
from the transistor null, 367 CPU-s for the settling run and 31 for its own null, and 26.1
CPU-minutes in all. Its harmonic, division, correction, power and lock_null figures equal the
README's.
