// kerfclk oscillator with its carrier, for the settling run around transistor blocks

`include "disciplines.vams"
`include "constants.vams"

module vco_carrier(vt, tp, tn, excess);
  input vt;
  inout tp, tn;
  output excess;
  electrical vt, tp, tn, excess;

  // f(vt) about vt0, from the vco bench at the corner
  parameter real f0 = 8e9;
  parameter real vt0 = 0.6;
  parameter real kv = 400e6;
  parameter real k2 = 0;
  parameter real fnom = 8e9;
  parameter real amp = 0.8;
  parameter real vcm = 0.6;
  parameter real rout = 200;

  // Stand-in tank for long runs: the carrier is present only from lead before to lag after each
  // sampling edge (tedge + k tref), faded in and out over fade, and sits at vcm in between, where
  // the step may grow to coarse. A zero lead gives the full carrier everywhere.
  parameter real tedge = 0;
  parameter real tref = 4e-9;
  parameter real lead = 0;
  parameter real lag = 100e-12;
  parameter real fade = 150e-12;
  parameter real fine = 2.5e-12;
  parameter real coarse = 25e-12;

  real frequency, wave, offset, envelope;

  analog begin
    frequency = f0 + kv * (V(vt) - vt0) + k2 * (V(vt) - vt0) * (V(vt) - vt0);

    // Excess phase in cycles against fnom, on a 1 nF node that the deck starts with .ic.
    // OpenVAF's idt drops its initial value after the operating point, so a node holds the state.
    I(excess) <+ 1e-9 * (ddt(V(excess)) - (frequency - fnom));
    wave = 0.5 * amp * sin(2 * `M_PI * (V(excess) + fnom * $abstime));

    // time from the nearest sampling edge
    if (lead > 0) begin
      offset = $abstime - tedge - tref * floor(($abstime - tedge) / tref + 0.5);
      if (offset < -lead - fade || offset > lag + fade)
        envelope = 0;
      else if (offset < -lead)
        envelope = 0.5 - 0.5 * cos(`M_PI * (offset + lead + fade) / fade);
      else if (offset > lag)
        envelope = 0.5 + 0.5 * cos(`M_PI * (offset - lag) / fade);
      else
        envelope = 1;
      wave = wave * envelope;
      $bound_step(offset < -lead - fade - coarse || offset > lag + fade ? coarse : fine);
    end

    I(tp) <+ (V(tp) - vcm - wave) / rout;
    I(tn) <+ (V(tn) - vcm + wave) / rout;
  end
endmodule
