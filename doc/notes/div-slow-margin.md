# cml_div2 margin at slow

At slow (ss, 125 C, 1.14 V) cml_div2 divides 8 GHz but not 9 GHz, so the margin is under
1 GHz. The limit is the tail, which runs at the edge of saturation (see the headroom note), and
the second helper stage, which must start from the first stage's 4 GHz output. Every attempt
below was run on the schematic at slow with a 0.3 V per side source, through the a to b chain.

| attempt | 8 GHz | 9 GHz | 8 GHz at 0.15 V a side |
|---|---|---|---|
| kept sizing (clock 32u, sense 40u, hold 32u, 346 ohm) | a and b divide | a fails (2.48) | a divides, b does not start |
| clock pair 48u | a divides, b fails (2.84) | not run | not run |
| 0.4 mA source followers on qp and qn | a divides, b fails (2.81) | not run | not run |
| hold pair 24u | not run | a divides, b does not start | not run |
| loads 398 ohm | not run | a fails (2.94) | a fails (2.79) |

The figures in brackets are the measured division ratios over the last 5 ns of a 12 ns run.
Wider clock devices load the stage before, followers cost the swing that the next stage needs,
and a weaker hold pair or a larger load trades start-up gain against speed. The open fix is a
tail that needs less voltage, for example a local low-density mirror stage between vbn and the
tails, so that each latch keeps its full 1.6 mA at slow.
