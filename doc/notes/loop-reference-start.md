# Reference path started away from its settled state

## Failure

The first settling run, with bias, refbuf, sspd and lpf as transistors around the model oscillator,
settled to a lock point about 0.46 cycle from the one we started it a quarter cycle away from. Held at
a fixed oscillator phase, the pump current also kept changing over 100 ns instead of settling.

Later, in the first sign-off run that finished the lock runs at typ, both ten-cycle runs read harmonic
31.92 and correction -1, with start errors of -40.3 ps and -48.4 ps against a null at -22.3 ps, while
the oscillator held 8.000 GHz within 2 MHz. The falling edges of ck came 3.978, 3.983, ... 3.997 ns
apart, so the reference seen by the loop ran 0.25 % fast and the sampling phase swept most of a
carrier cycle over the window.

## Cause

refbuf's input is a 1 pF cap_cmim into a self-biased inverter with about 40 kohm of rppd feedback.
Whatever level the coupling node starts at, it recentres with a time constant of about 27 ns, and the
clock edges move about 1.4 ps for each mV it moves. The node also carries a sawtooth of about 30 mV,
because the feedback resistor charges it by about 15 uA through each half cycle, so a start at the
cycle's mean level is not a settled start either. Every run of the first loop started refbuf from its
operating point and walked ck by tens of ps.

## Fix

The loop bench first runs refbuf with its real loads (sspd, tspc_div4, pfd_cp and the wire loads) for
320 ns and checks that the ck period over the last ten cycles is the source's within 0.1 ps. At slow
the input recentres with a time constant of about 39 ns, and 240 ns left the period 0.117 ps long in
the first clean-clone sign-off run with this fix. Every later deck holds refbuf's coupling node,
through a 10 ohm bench switch, at the level that this run has at the same time before a rising edge of
the source, and opens the switch 0.7 ns into the run, before the first edge. The lock runs check that
the ck period over their counted window is the source's within 0.1 ps before they count anything.

| attempt | start of refbuf's coupling node | ck period, first cycles after the start |
|---|---|---|
| 1 | source at its low level, node at its operating point | settling run locked 0.46 cycle off, pump current moving over 100 ns |
| 2 | source at its mean level, node at its operating point | 3977.4, 3982.6, 3987.0 ps, settling over about 100 ns |
| 3 | node at its settled cycle mean (.ic, 0.6037 V) | -2.8 ps from the source's, decaying over about 15 ns |
| 4 | node at the settled waveform's level at the same phase (.ic) | pairs of cycles within 0.19 ps of the source's from the first |
| 5 | as 4, through a switch opened at 0.2 ns | pairs within 0.41 ps at first, mean of ten cycles 0.13 ps long |
| 6 | as 5, switch opened at 0.7 ns | pairs within 0.18 ps at first, mean of ten cycles 0.06 ps long |

Attempts 1 and 2 are from the settling run and the sign-off run's lock runs. The others are from the
reference deck of the loop bench (refbuf with its loads), typ, schematic. Attempt 4 left some
whole-top operating points without a solution (gmin and source stepping both failed in one of three
trim runs at typ), so the bench uses attempt 6. The held node is set after the operating point,
which then solves as it did without it.

The reference sources of every deck of the loop bench start at their low level, since the settled
state is taken at the same phase of the source. The first fix of this note, a source that started at
its mean level, is gone. The detector's null is not guessed from the ck edge either: the loop bench
measures the pump current at four oscillator phases and fits the stable null (the detector run).
