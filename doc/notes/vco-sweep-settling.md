# Oscillator band sweep in one transient

The vco bench used to start a deck for every band, 24 ns each, so the oscillator came up 18 times in a
run. It now steps the 16 bands through one transient: band 0 holds 12 ns at the low end of the window
to start, every later band comes in at the low end, and the mid and high points follow 6 ns apart.
When the band switches, vt also returns from the high end of the window to the low end, and this
0.6 V step settles slower than a tune step of 0.3 V.

## Attempts

All runs are at typ, by hand on this host, schematic. Points are compared with the 18 decks
of 7ce9803 in the same kind of run, and the settling check fails a point whose frequency moves by more
than 2e-3 between the halves of its 3 ns count.

| hold after a band switch | result |
|---|---|
| 6 ns | fails at -40 C: band 8 at the low end moved from 7.7664 to 7.7865 GHz inside its count. At 125 C it passed with the low ends 11.6 to 15.3 MHz above the separate decks |
| 9 ns (kept) | passes at both ends, with the largest move 3.1 MHz (19 % of the limit). The low ends read 8.8 to 10.4 MHz (125 C) and 11.0 to 16.5 MHz (-40 C) above the separate decks, the mid points 0.4 to 1.5 MHz and the high points 0.3 to 4.9 MHz |
| 12 ns | passes, with the low ends still 6.5 to 8.1 MHz (125 C) and 7.1 to 11.9 MHz (-40 C) above the separate decks. It took 258.5 and 279.1 CPU-s at -40 C and 125 C, against 278.7 and 253.8 for the 18 decks |

## Which reading is settled

Neither reading of the low end is settled. With the band held at one vt from start-up, the tail bias
keeps creeping for over 100 ns (vtail rose from 0.887 to 0.906 V at band 8, -40 C), and the frequency
with it:

| band, vt, temperature | separate deck | held 156 ns | sweep, 9 ns hold |
|---|---|---|---|
| 15, 0.3 V, 125 C | 7.3381 | 7.3419 | 7.3471 |
| 7, 0.3 V, 125 C | 7.7948 | 7.7995 | 7.8051 |
| 8, 0.3 V, -40 C | 7.7686 | 7.7726 | 7.7851 |
| 8, 0.9 V, -40 C | 8.0643 | 8.0710 | 8.0690 |

(frequencies in GHz). The separate decks read every point within 24 ns of start-up, so they sit 4 to
7 MHz below the held value. In the sweep the tail bias has settled long before most bands, and band 8's
high point at -40 C comes within 2 MHz of the held value. The low end, though, carries the tail of the
0.6 V return of vt and reads 5 to 13 MHz above it.

## Effect on the figures

At typ the sweep moves f_lo_ghz by +0.17 % (-40 C) and +0.12 % (125 C), overlap_codes by -2.8 % and
-2.2 %, and leaves f_hi_ghz alone, since band 0 keeps its start-up. K_v from the lock band's low and
high points moves more, because 10 MHz over 0.3 V is 33 MHz/V: kv_low_mhz_v from 781.6 to 731.4
and 673.8 to 642.3, kv_high_mhz_v from 204.1 to 214.9 and 453.5 to 453.0. The lock band's own deck is
unchanged, so kv_mhz_v, pushing_mhz_v, vtail_v, amplitude_v and both currents are the same to the last
digit.
