# The acquisition budget against the logic as built

The plan's acquisition table adds up to 34.3 us. The logic as built takes about 2220 clk62 cycles,
35.5 us, from reset to lock when the helper needs no more than step 3's two windows, and the model
bench's cold start reads 36.178 us at every corner (runs by hand on this host, model fitted to the
schematic). Three things in the plan's table look wrong to us.

- Step 3 is budgeted at 7.1 us, but it needs two windows of 256 cycles (one with tap_h within a count
  before wide rises, then one with no slip), about 8.4 us with settling. One more pull window costs
  about 4.2 us and takes a cold start past 40 us.
- Steps 2 and 4 are budgeted at exactly their window time, with nothing for settling after each
  change of b or k. The logic waits 4 cycles before each window and judges it 2 cycles after its end,
  so that a slip at the end still reaches the sequencer through its synchroniser.
- After a restart from step 2, vt gets only those 4 cycles to return to vmid after pre rises. The
  model's pre switch pulls vt there within them, and the transistor filter has not been tried.

The neighbour rule of step 4 also raises cal_err whenever a single code locks, because the neighbour
is then outside the run. At the plan's 1.5 % code spacing and 2.75 % lock half-range, two to four
codes lock, so this does not arise in the logic bench's cases.
