# refbuf: ck to ckb skew

## Cause

The first refbuf split the self-biased stage into an inverter (ck side) and an always-on pass gate
(ckb side), with a weak cross-coupled pair on the two split nodes and no coupling at the outputs.
The pass gate path ran late and the ckb driver rose through its PMOS while ck fell through its NMOS,
so the edges arrived about 35 ps apart against the 5 ps limit.

## Fix

A cross-coupled inverter pair now sits on ck and ckb, the first stage is larger (2u/5u), and the pass
gate was widened to 3u/7.5u so that its delay matches the inverter it runs beside.

| attempt | change | ck fall to ckb rise | ck rise to ckb fall |
|---|---|---|---|
| 1 | pass gate 1u/2u, no output pair | 36.7 ps | 33.2 ps |
| 2 | output pair, pass gate 2u/5u | 3.8 ps | 8.2 ps |
| 3 | pass gate 3u/7.5u | -2.2 ps | 2.8 ps |

All figures are schematic (transistors) at typ from the refbuf testbench (0.8 V peak to peak at the
pin from a 50 ohm source with 100 ps edges, cap_cmim stand-ins for the sspd, tspc_div4, pfd_cp and
wire loads). Attempt 3 was the first cut. The pushing fix (see the note on supply pushing) removed the weak pair
on the split nodes, made the first stage 14u/14u and the pass gate 4u/10u. The refbuf testbench now
runs with the real loads, and ck falls 2.74 ps after ckb rises at typ, 2.84 ps at slow and 2.37 ps
at fast. The first cut read 6.9 ps at typ in the same testbench.
