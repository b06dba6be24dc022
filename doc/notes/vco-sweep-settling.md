# Oscillator band sweep in one transient

The vco bench used to start a deck for every band, 24 ns each, so the oscillator came up 18 times in a
run. It now steps the 16 bands through one transient: band 0 holds 12 ns at the low end of the window
to start, every later band comes in at the low end, and the mid and high points follow 6 ns apart.
When the band switches, vt also returns from the high end of the window to the low end, and this
0.6 V step settles slower than a tune step of 0.3 V.

## Attempts

All runs are by hand on this host, schematic, at typ unless the row says otherwise. Points are
compared with the 18 decks of 7ce9803 in the same kind of run, and the settling check fails a point
whose frequency moves by more than 2e-3 between the halves of its 3 ns count.

| hold after a band switch | result |
|---|---|
| 6 ns | fails at -40 C: band 8 at the low end moved from 7.7664 to 7.7865 GHz inside its count. At 125 C it passed with the low ends 11.6 to 15.3 MHz above the separate decks |
| 9 ns (6fea406) | passes at both ends, with the largest move 3.1 MHz (19 % of the limit). The low ends read 8.8 to 10.4 MHz (125 C) and 11.0 to 16.5 MHz (-40 C) above the separate decks, the mid points 0.4 to 1.5 MHz and the high points 0.3 to 4.9 MHz |
| 9 ns, slow and fast | passes, but at slow and -40 C band 8 at the low end moved 14.7 MHz (97 % of the limit). Every other point at slow and fast moved at most 30 % of the limit |
| 9 ns, 15 ns where b3 turns on (kept) | passes at typ and slow, -40 C, with the largest move 19 % of the limit at typ and 13 % at slow. Band 8's low end reads 9.2 MHz above its separate deck at typ, -40 C, where it read 16.5 MHz above with 9 ns |
| 12 ns | passes, with the low ends still 6.5 to 8.1 MHz (125 C) and 7.1 to 11.9 MHz (-40 C) above the separate decks. It took 258.5 and 279.1 CPU-s at -40 C and 125 C, against 278.7 and 253.8 for the 18 decks |

The switch from band 7 to 8 is the slow one because b3 drives the largest part of the bank through
the same 1 kohm as the other bits and turns on last. At slow and -40 C the frequency stayed near band
7's for 4 ns after the switch, then fell below band 8's and climbed back, with the amplitude down from
0.47 to 0.31 V on the way.

## Which reading is settled

Neither reading of the low end is settled. With the band held at one vt from start-up, the tail bias
keeps creeping for over 100 ns (vtail rose from 0.887 to 0.906 V at band 8, -40 C), and the frequency
with it:

| band, vt, temperature | separate deck | held 156 ns | sweep of 6fea406 (9 ns) |
|---|---|---|---|
| 15, 0.3 V, 125 C | 7.3381 | 7.3419 | 7.3471 |
| 7, 0.3 V, 125 C | 7.7948 | 7.7995 | 7.8051 |
| 8, 0.3 V, -40 C | 7.7686 | 7.7726 | 7.7851 |
| 8, 0.9 V, -40 C | 8.0643 | 8.0710 | 8.0690 |

(frequencies in GHz). The separate decks read every point within 24 ns of start-up, so they sit 4 to
7 MHz below the held value. In the sweep the tail bias has settled long before most bands, and band 8's
high point at -40 C comes within 2 MHz of the held value. The low end, though, carries the tail of the
0.6 V return of vt and reads 5 to 13 MHz above it. Band 8 at -40 C, now held 15 ns, reads 7.7778 GHz,
5 MHz above.

## Effect on the figures

| figure | typ, -40 C: decks, sweep | typ, 125 C: decks, sweep (6fea406) |
|---|---|---|
| f_lo_ghz | 7.3668, 7.3790 (+0.17 %) | 7.3381, 7.3471 (+0.12 %) |
| f_hi_ghz | 8.6631, 8.6631 | 8.6617, 8.6617 |
| overlap_codes | 3.328, 3.234 (-2.8 %) | 3.922, 3.837 (-2.2 %) |
| kv_low_mhz_v | 781.6, 751.9 (-3.8 %) | 673.8, 642.3 (-4.7 %) |
| kv_high_mhz_v | 204.1, 218.3 (+7.0 %) | 453.5, 453.0 (-0.1 %) |

f_hi_ghz does not move, since band 0 keeps its start-up. K_v from the lock band's low and high points
moves most, because a few MHz over 0.3 V is 10 to 30 MHz/V, and at -40 C the lock band is band 8. The
lock band's own deck is unchanged, so kv_mhz_v, pushing_mhz_v, vtail_v, amplitude_v and both currents
are the same to the last digit.
