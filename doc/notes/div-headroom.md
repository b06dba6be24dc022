# cml_div2 stack headroom

The first cml_div2 sizing did not divide at all. It used a 2.4 mA tail per latch (w=240u), a
12 um clock pair and 180 ohm loads. The clock gates sit at vcm (0.8 V) and the clock pair needs
about 0.73 V of Vgs at that width, so the tail node settled at 68 mV. The tail was deep in triode
and gave 1.3 mA per latch instead of 2.4 mA, and the regeneration pair had gm R below one.

We widened every device in the stack and raised the load resistance so that the small-signal
swing over Vov stays near two. The tail came down to 1.6 mA per latch to keep the clock pair
(and with it the input capacitance) in check.

| attempt (schematic, typ, 8 GHz, 0.3 V a side) | tail node | latch current | result |
|---|---|---|---|
| tail 240u, clock 12u, sense and hold 8u, 180 ohm | 68 mV | 1.3 mA | no division |
| tail 160u, clock 40u, sense 20u, hold 16u, 213 ohm | 0.18 V | 1.6 mA | divides, 0.16 V differential out, next stage does not start |
| tail 160u, clock 32u, sense 32u, hold 24u, 346 ohm | 0.18 V | 1.6 mA | both stages divide |
| tail 160u, clock 32u, sense 40u, hold 32u, 346 ohm (kept) | 0.18 V | 1.6 mA | both stages divide, also at slow |

Note that the tail still runs at the edge of saturation at slow (125 C, 1.14 V), where each
instance draws 2.7 mA instead of 3.3 mA. A bias cell that sets vcm to vdd - 0.4 V instead of the
bench's fixed 0.8 V will take another 60 mV from the tail at slow.

The margin note for slow describes the later fix. The tails now copy a local low-voltage diode and
need about 0.1 V. In the balanced operating point the first stage's tail node sits at 0.097 V at slow
and 0.125 V at typ.
