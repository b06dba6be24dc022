# refbuf: supply pushing of the delay

## Status

The delay from the rising refin crossing to the falling ck edge (the sampling edge) moves by more than
the 100 ps/V the reference path is allowed. This is still open.

## Cause

Every stage of the chain is a plain CMOS inverter, and their delay falls by roughly 1.1 % for each
10 mV of supply. With about 215 ps through the chain that alone gives about -240 ps/V. The
self-biased input stage adds the opposite term only at frequencies where its bias loop cannot follow
the supply. The trip point then rises with vdd, so a rising refin crosses it later, which is why the
sampling edge was taken from the rising refin edge. At 20 MHz this recovers about half of the
chain's figure.

## Attempts

| attempt | chain | delay | pushing, static (vdd +-30 mV) | pushing, 20 MHz ripple |
|---|---|---|---|---|
| 1 | 1u/2u first stage, cross-coupled pair on the split nodes | 321 ps | -337 ps/V | not run |
| 2 | 2u/5u first stage, cross-coupled pair on ck and ckb | 215 ps | -238 ps/V | -121 ps/V |

Figures are schematic (transistors) at typ from the refbuf testbench. The ripple figure is a fit of
the delay of 15 reference cycles against vdd with 20 mV of 20 MHz ripple on the supply.

## Next steps

We expect two changes to bring the 20 MHz figure under 100 ps/V. The first is a shorter and faster
chain, since the split and its cross-coupled pairs cost about 130 ps. The second is to bias the input
gate from a filtered replica inverter instead of its own output, so that the trip-point term is
present fully at 20 MHz.
