# sspd: detector gain and pump offset

## Design

The pump is an NMOS pair (M13, M14) with a string of 32 rppd units of 5 kohm between its sources,
the same units as the loop filter. Each drain feeds a PMOS diode of nine 0.5u/0.13u units (M17, M19)
with a cascode (M18, M20) whose gate sits at vcp, so the diode's drain is held where the output
drains sit. One unit from d1 sources I1/9 into vc through its cascode. Three units from d2 feed an
NMOS diode of three 0.3u/0.13u units, and one NMOS unit with its cascode sinks I2/9. Dummies
(M29 to M32) give d1 and d2 the same thirteen unit gates. During tracking the pass gate M37/M38
shorts d1 to d2, as before, so the pump only drives vc while the sampler holds.

The cascode gates come from two small branches in the cell: vcp is the V_SG of a 0.5u/0.5u PMOS at
about 2.5 uA (a sink from vbn), and vcn the V_GS of a 0.3u/3u NMOS at about 2.5 uA (a source from
vbp). Each gives the mirror devices about 0.1 to 0.2 V of drain voltage over the corners. The cell
draws 29 uA at typ (23 uA at slow, 33 uA at fast), 5 uA more than the first cut.

| figure | slow | typ | fast |
|---|---|---|---|
| K_pd at vc = 0.3 V (uA/rad) | 0.2041 | 0.3907 | 0.5251 |
| K_pd at vc = vdd - 0.3 V (uA/rad) | 0.2059 | 0.3917 | 0.5325 |
| offset at vc = 0.3 V (nA) | +11.8 | +10.2 | +22.4 |
| offset at vc = vdd - 0.3 V (nA) | -15.1 | -25.5 | -55.3 |
| null, falling edge of ck to the tank's falling crossing (ps) | -48.4 | -32.3 | -29.8 |
| sspd supply (uA) | 22.9 | 29.0 | 33.3 |

These come from the detector bench (schematic, bias, refbuf and sspd around the carrier model at
0.62, 0.75 and 0.80 V of tank amplitude, refbuf started settled, 2.5 ps maximum step). It costs about
110 CPU-s a corner in nine ngspice runs, one at a time.

## Cause

The first cut reached 0.147 uA/rad at vc = 0.3 V and 0.083 uA/rad at 0.9 V at typ, against 0.375.
Three things took the gain.

- The mirror diodes were sixteen 1u/1u fingers. With a pair current of about 6 uA they settled with a
  time constant near 1 ns, and the short at the next rising edge of ck threw away the charge still on
  the diode gates. With ideal clocks and a tank difference only around each sampling edge, the pump
  passed 0.51 of the ideal gated charge.
- d2 carried 32 fingers of gate (its diode and the 16-finger copy into the NMOS mirror), d1 only 17,
  so the two sides settled differently.
- The outputs were plain 1u/1u mirrors, whose drains sit at vc while the diodes sit at their V_GS. The
  offset moved from -30 nA at vc = 0.3 V to -142 nA at 0.9 V at typ, and at slow the offset at mid-window
  (-81 nA) exceeded the swing (71 nA), so the characteristic had no null there.

## Fix

Short diodes near moderate inversion settle d1 and d2 several times faster: with 50 mV held, d1 - d2
reaches 63 % of its final value 0.24 ns into the hold and 90 % at 0.48 ns (typ), and with 0.2 V held
90 % at 0.98 ns, because the side that loses current slows down. The explore bench passes 0.87 of the
ideal gated charge at typ and 0.92 at slow. The wide-swing cascodes on
both the diodes and the outputs hold every mirror device at the same drain voltage whatever vc is,
which removes the DIBL offset. Equal gate loads on d1 and d2 make the sides settle alike. The NMOS
mirror's own lag does not cost gain, because nothing shorts it: its charge arrives late but whole.

Note that the tails (1u/1u at vbn) sit in triode, with the sources near 50 mV at the 0.5 V tank common
mode. Each acts as a resistor of about 9 kohm to ground, and twice that in parallel with the string
set most of the first cut's degeneration. Doubling the string to 32 units (and halving the mirror
ratio) keeps the pair nearly linear over the 0.5 V held difference, but the triode tails still take
part in the degeneration, so gm follows the filter's R only loosely.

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
| 6 | ratio 9 (the cell as drawn) | detector in the table above |
| 7 | longer cascode bias devices (vcp 0.5u/0.7u, vcn 0.3u/5u) | operating point only: the NMOS output cascode leaves saturation at slow and vc = 0.3 V, static offset +37 nA; not kept |
| 8 | PMOS units of 0.3u instead of 0.5u | explore share 0.88 against 0.87, with 0.14 V left across the diode; not kept |

## Open: the corner spread

K_pd now agrees within 1 % across the vc window at each corner, but it spans 0.204 to 0.533 uA/rad
over the corners, against 0.30 to 0.45. The pump is not the main cause. Its gated transconductance
spans 1.28 to 1.56 uS (0.93 to 1.13 of typ). The held difference is the cause: 1 ns into the hold the
sampler holds 0.317, 0.475 and 0.639 V at slow, typ and fast, for tank amplitudes of 0.62, 0.75 and
0.80 V. So the sampler passes only 0.51, 0.63 and 0.80 of the tank, because its 2u switches with
about 5 fF on each hold node track 8 GHz through a pole not far above it, and the switches are weak
at slow with the gates 0.5 to 0.64 V from the tank common mode.

The sampler and its hold caps set the reference spur and were left as they are. Holding K_pd within
20 % needs the held amplitude held (stronger or bootstrapped switches, a lighter hold node) or a pump
bias that follows the held amplitude. The triode tails should go at the same time, for example with a
PMOS pair whose sources sit near 0.95 V, so that gm follows the filter's 1/R.

The tank common mode moves K_pd as much. With the carrier at 0.6 V instead of 0.5 V (typ, same
bench) K_pd reads 0.5353 and 0.5362 uA/rad at the window ends, offset +17.1 and -37.9 nA, null -41 ps,
and the cell draws 36.6 uA. The pump alone accounts for most of it (gated transconductance 1.77 uS
against 1.38 uS), since the tails' current and resistance follow the sources. A bench that has the
oscillator's own amplitude and common mode should pass both to the detector's fit.

A random offset is not in these figures. The output units are 0.5u/0.13u and 0.3u/0.13u at about
0.7 uA, so their threshold mismatch alone may give some tens of nA.
