# sspd: detector gain and pump offset

## Design

The pump is a PMOS pair (M13, M14, each body on its own source) with a string of 32 rppd units of
5 kohm between its sources, the same units as the loop filter, and a 1u/1u PMOS tail on each side from
vbp. The held nodes sit near the 0.5 V tank common mode, so the sources sit near 0.97 V and
the tails have 0.16, 0.21 and 0.29 V across them at slow, typ and fast, against about 50 mV for the
first cut's NMOS tails. That is still at or below their saturation voltage at slow and typ, so the
tails remain part of the degeneration. The dummy followers on the
antiphase holds (M9 to M12) are the same PMOS devices, so both hold pairs see the same gate.

Each drain feeds an NMOS diode of ten 0.3u/0.13u units (M17, M19) with a cascode (M18, M20) whose
gate sits at vcn, so the diode's drain is held where the output drains sit. One unit from d1 sinks
I1/10 from vc through its cascode. Five units from d2 feed a PMOS diode of five 0.5u/0.13u units, and
one PMOS unit with its cascode sources I2/10 into vc. Dummies (M29 to M32) give d1 and d2 the same
sixteen unit gates. During tracking the pass gate M37/M38 shorts d1 to d2, as before, so the pump only
drives vc while the sampler holds.

The cascode gates come from two small branches in the cell: vcp is the V_SG of a 0.5u/0.5u PMOS at
about 2.5 uA (a sink from vbn), and vcn the V_GS of a 0.3u/3u NMOS at about 2.5 uA (a source from
vbp). Each gives the mirror devices about 0.1 to 0.2 V of drain voltage over the corners.

| figure | slow | typ | fast |
|---|---|---|---|
| K_pd at vc = 0.3 V (uA/rad) | 0.3013 | 0.3773 | 0.4636 |
| K_pd at vc = vdd - 0.3 V (uA/rad) | 0.3033 | 0.3797 | 0.4723 |
| offset at vc = 0.3 V (nA) | +31.5 | +29.3 | +48.4 |
| offset at vc = vdd - 0.3 V (nA) | -4.1 | -6.0 | -5.6 |
| null, falling edge of ck to the tank's falling crossing (ps) | -47.1 | -30.3 | -27.0 |
| amplitude of the held difference, 1 ns into the hold (V) | 0.349 | 0.513 | 0.675 |
| sspd supply (uA) | 33.0 | 33.3 | 34.5 |

The cell draws 33 uA at typ, 9 uA more than the first cut (about 11 uW).

These come from the detector bench (schematic, bias, refbuf and sspd around the carrier model at
0.62, 0.75 and 0.80 V of tank amplitude and 0.5 V common mode, refbuf started settled, 2.5 ps maximum
step). It costs about 110 to 135 CPU-s a corner in nine ngspice runs, one at a time.

## Cause

The first cut reached 0.147 uA/rad at vc = 0.3 V and 0.083 uA/rad at 0.9 V at typ, against 0.375.
Four things took the gain or moved it.

- The mirror diodes were sixteen 1u/1u fingers. With a pair current of about 6 uA they settled with a
  time constant near 1 ns, and the short at the next rising edge of ck threw away the charge still on
  the diode gates. With ideal clocks and a tank difference only around each sampling edge, the pump
  passed 0.51 of the ideal gated charge.
- d2 carried 32 fingers of gate (its diode and the 16-finger copy into the NMOS mirror), d1 only 17,
  so the two sides settled differently.
- The outputs were plain 1u/1u mirrors, whose drains sit at vc while the diodes sit at their V_GS. The
  offset moved from -30 nA at vc = 0.3 V to -142 nA at 0.9 V at typ, and at slow the offset at
  mid-window (-81 nA) exceeded the swing (71 nA), so the characteristic had no null there.
- The NMOS pair's tails (1u/1u at vbn) sat in triode with the sources near 50 mV at the 0.5 V tank
  common mode. Each acted as a resistor of about 9 kohm to ground, and twice that in parallel with the
  string set most of the degeneration, so gm followed the MOS corner and the tank common mode rather
  than the filter's R.

## Fix

Short diodes near moderate inversion settle d1 and d2 several times faster. In the NMOS-pair version
(attempt 6), with 50 mV held, d1 - d2 reached 63 % of its final value 0.24 ns into the hold and 90 % at
0.48 ns (typ), and with 0.2 V held 90 % at 0.98 ns, because the side that loses current slows down.
The explore bench then passed 0.87 of the ideal gated charge at typ and 0.92 at slow. The wide-swing
cascodes on both the diodes and the outputs hold every mirror device at the same drain voltage
whatever vc is, which removes most of the DIBL offset: K_pd agrees within 2 % across the vc window at
every corner. Equal gate loads on d1 and d2 make the sides settle alike. The second mirror's own lag
does not cost gain, because nothing shorts it: its charge arrives late but whole.

The PMOS pair gives the tails more headroom, and its gain falls from slow to fast, against the sampler,
whose held difference rises from 0.56 to 0.85 of the tank amplitude over the same corners. With the
NMOS pair (attempt 6) K_pd spanned 0.204 to 0.533 uA/rad, with the PMOS pair 0.301 to 0.472. The
string was doubled to 32 units so that the pair stays nearly linear over the held difference, which
reaches 0.68 V at fast; the sinusoid fit of the bench assumes that.

## Attempts

Explore figures come from a bench of the cell alone with ideal 30 ps clocks and a tank difference of
0.2 V present only 300 ps either side of each falling edge of ck ("share" is the gated charge against
half the held transconductance). Detector figures are K_pd at vc = 0.3 V and vdd - 0.3 V.

| attempt | change | result |
|---|---|---|
| 0 | first cut | detector typ 0.1468 / 0.0830 uA/rad, offset -30.5 / -142.3 nA; slow fails (offset -81.4 nA over a 70.9 nA swing at mid-window); fast 0.2047 / 0.1072, offset -34.9 / -206 nA; explore share 0.51 |
| 1 | diodes of sixteen 0.5u/0.13u units with cascodes, cascoded outputs, dummies | explore share 0.78, offset +3 / -60 nA: vcp at 0.12 V left every cascode in triode |
| 2 | cascode bias branches sized (vcp 0.5u/0.5u, vcn 0.3u/3u at 2.5 uA) | explore share 0.83 typ, 0.87 slow, 0.82 fast; offset +2.4 / -9.4 nA typ |
| 3 | attempt 2 with 0.5u wide string units | share 0.83, no change: the string's own RC is not the limit |
| 4 | attempt 2 with 2u short switches | share 0.80: more junction on d1 and d2 |
| 5 | string of 32 units, ratio 8 | detector typ 0.4371 / 0.4376, slow 0.2284 / 0.2302, fast 0.5868 / 0.5967 uA/rad |
| 6 | ratio 9 | detector typ 0.3907 / 0.3917, slow 0.2041 / 0.2059, fast 0.5251 / 0.5325 uA/rad; offset +10 / -25, +12 / -15, +22 / -55 nA; held difference 0.317 / 0.475 / 0.639 V at slow / typ / fast |
| 7 | longer cascode bias devices (vcp 0.5u/0.7u, vcn 0.3u/5u) | operating point only: the NMOS output cascode leaves saturation at slow and vc = 0.3 V, static offset +37 nA; not kept |
| 8 | PMOS units of 0.3u instead of 0.5u | explore share 0.88 against 0.87, with 0.14 V left across the diode; not kept |
| 9 | PMOS pair and dummy followers (bodies on sources), PMOS tails from vbp, NMOS diodes, mirrors flipped, ratio 9 | detector typ 0.4187 / 0.4223, slow 0.3347 / 0.3363, fast 0.5158 / 0.5264 uA/rad; offset +33 / -8, +34 / -5, +58 / -7 nA |
| 10 | attempt 9 with ratio 10 (the cell as drawn) | detector in the table above |

## Open

K_pd at fast reads 0.464 and 0.472 uA/rad, 3 to 5 % above the 0.45 limit, while slow sits at 0.301,
just inside. The spread is 1.57 to 1 against the window's 1.5 to 1, so no mirror ratio puts all three
corners inside. Most of it comes from the sampler, which the pump's gain only partly offsets. The
sampler and its hold caps set the reference spur and were left as they are. Its 2u switches with
about 5 fF on each hold node track 8 GHz through a pole not far above it, and they are weakest at slow
with their gates 0.5 to 0.64 V from the tank common mode. Holding K_pd within 20 % needs the held
amplitude held (stronger or bootstrapped switches, a lighter hold node) or a pump bias that follows the
held amplitude.

The tank common mode still moves K_pd. With the carrier at 0.6 V instead of 0.5 V (typ), the cell as
drawn reads 0.4225 and 0.4245 uA/rad at the window ends against 0.3773 and 0.3797 (offset +26.8 and
-4.9 nA, null -40 ps), where the NMOS-pair version (attempt 6) read 0.535 against 0.391. A bench that has the oscillator's own amplitude and common
mode should pass both to the detector's fit.

The offset at the low end of the window (+29 to +48 nA) is larger than at the high end. The NMOS mirror
devices keep only 0.10 to 0.15 V of drain voltage at typ and fast, so the NMOS output cascode has the
least margin at vc = 0.3 V, which is the likely cause; it was not traced further. It moves the null by about 0.1 rad.
A random offset is not in these figures. The output units are 0.3u/0.13u and 0.5u/0.13u at about
0.6 uA, so their threshold mismatch alone may give some tens of nA.

## In the top level's loads

The detector bench now builds its decks from the top level's blocks, so ck also drives pfd_cp,
tspc_div4 and the wire loads of spice/wires.sp. With those loads the same cell reads K_pd 0.515 /
0.517 uA/rad at typ, 0.391 / 0.394 at slow and 0.479 / 0.487 at fast at vc = 0.3 V / vdd - 0.3 V,
offsets +29.7 / -6.0, +31.8 / -4.3 and +47.6 / -5.2 nA (detector bench by hand, schematic). The
corner spread is unchanged, and typ now sits 37 % higher, so the mirror ratio wants setting again in
these decks. Not done yet.
