# Oscillator gain spread over corners

The loop needs K_v near 400 MHz/V at the lock point and the whole loop gain within 0.8 to 1.25 of
nominal, with K_v's own share 12 %. At slow, K_v must also stay above 330 MHz/V across the tuning
window (0.3 V to vdd - 0.3 V) so that each band spans two steps. The first cut gave 391 to 731 MHz/V
over the corners, 1.87 to 1.

## What sets it

K_v at mid-window is the slope of the varactor's C-V step where vt = vdd/2 sits on it. The step lies
at vt = vvar - V_th, with V_th the varactor's threshold at about 0.6 V of body bias. Three things move
K_v over the corners:

- where the step sits against vdd/2, which follows vvar against the varactor's threshold,
- how sharp the step is, which the swing smears (a small swing at slow and hot gives a steep step),
- MIM capacitance and the tank's own frequency.

A step that sits at mid-window at every corner gives the peak of the K_v curve, where K_v depends
least on the step's position. With an NMOS varactor whose bulk is on vss this needs vvar near 1.05 to
1.2 V at slow, above what a level fed from a 1.14 V supply can hold with a saturated source. Every
attempt below leaves the step below mid-window at cold, so K_v is large below mid-window and small
above it.

## Attempts

K_v at the lock band and mid-window, in MHz/V, from the vco bench (0.05 V either side of vdd/2).
The figures in parentheses are the slopes over the lower and upper halves of the window in that band.

| attempt | change | typ -40 / 125 C | slow -40 / 125 C | fast -40 / 125 C |
|---|---|---|---|---|
| 1 | first cut | 391 to 731 over the corners | | |
| 2 | PMOS gates coupled, vvar equal to vtr at 0.89 V typ (run typ1) | 438.4 (668, 181) / 496.5 (543, 379) | | |
| 3 | 40 um PMOS, tail 800/1 um (run slow2) | | 600.8 (883, 316) / 737.8 (709, 546) | |
| 4 | vtr and vvar lowered to 0.72 to 0.85 V (runs typ3, slow3, fast3) | 142.2 (621, 55) / 422.4 (735, 194) | 258.4 (770, 80) / 490.5 (861, 224) | 91.5 (511, 48) / 365.1 (632, 167) |
| 5 | vvar from its own stack at 0.82 to 0.94 V (runs typ4, slow4, fast4) | 402.5 (769, 157) / 606.1 (691, 426) | 521.1 (909, 219) / 718.7 (805, 483) | 318.1 (641, 122) / 536.3 (596, 390) |

Attempt 4 shows how closely K_v follows vvar: 0.1 V less vvar cut K_v at mid-window by a factor of
two to five at cold. Attempt 5 brings K_v at typ back near attempt 2's.

## Not met

The spread of attempt 5 is 318.1 to 718.7 MHz/V (2.26 to 1) against 1.56 to 1 for the whole loop gain, and the slope over the
upper half of the window at slow and -40 C is 219 MHz/V against 330 MHz/V. The rows that the
specification binds (low end, high end and band overlap) still hold at every corner and both
temperature ends, since the band steps are near 70 MHz and each band tunes 250 MHz or more over the window.

Ways left to try:

- two varactor groups with gate levels about 0.3 V apart, which widen the step so that K_v depends
  less on where it sits,
- a varactor level that follows the varactor's threshold and the window centre together, from a
  bias core whose currents do not move with the supply,
- a pump current in the sampling loop that follows the measured K_v, which the loop budget already
  names as the way to hold the amplitude term.
