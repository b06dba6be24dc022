# sspd: pump gating and offset

## Cause

The first sspd gated its pump with series switches between the output mirrors and vc, opened while
ck was high. The pump runs at only about 0.4 uA per side, so each floating drain charged to its rail
during the tracking half and dumped about 1 fF times 0.6 V into vc when the switch closed. That charge
is as large as the signal charge. At vc = 0.6 V the average pump current was +266 nA at zero phase
and never went much below zero, so the characteristic had no usable zero crossing. The mirror ratio
(11.5u diode against a 0.5u output) was also set by a narrow device, which added its own offset.

## Fix

The output mirrors now stay connected to vc. The pump is silenced during tracking by a pass gate
that shorts the two mirror diodes (d1 to d2) while ck is high, so both output mirrors carry the same
current and their difference is zero. en switches the output path, which only changes state at mode
changes. The mirrors are built from 1u by 1u unit fingers (16 in each diode, one in each output) to
hold the ratio.

| attempt | gating | I at zero phase | K_pd |
|---|---|---|---|
| 1 | series switches at vc | +266 nA | no zero crossing near the falling edge |
| 2 | mirror diodes shorted while tracking | +28 nA (zero current 0.48 rad before the falling crossing) | 0.134 uA/rad near the crossing, offset about -150 nA at zero held difference |

Figures are schematic (transistors) at typ, from the sspd testbench with refbuf clocks, the bias cell
and a differential sine of 0.4 V per side through 100 ohm that walks through the sampling instant
(8.0025 GHz for attempt 1, 8.005 GHz for attempt 2), vc held at 0.6 V.

## Remaining offset

Attempt 2 removed the charge dump, but a DC operating point of the same cell in its tracking state
(tp = tn = 0.6 V, vc = 0.6 V, typ, schematic) still showed -119 nA into vc. The output PMOS carried
400 nA and the output NMOS 519 nA, because the NMOS diode sat at 0.27 V while its output sat at vc, and
both mirrors ran in weak inversion at l = 1u. The tails also carried only 6.3 uA of their 10 uA
because the pair's sources sat at 0.11 V.

The mirrors were then rebuilt with short units and wide-swing cascodes on both diodes and outputs,
and the pair became a PMOS pair, which brought the offset to between +29 and -6 nA across the vc
window at typ. That work, with its
figures, is in the note on the detector gain and pump offset. The short across the mirror gates is
kept.
