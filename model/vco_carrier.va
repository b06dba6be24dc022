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

  real frequency, wave;

  analog begin
    frequency = f0 + kv * (V(vt) - vt0) + k2 * (V(vt) - vt0) * (V(vt) - vt0);

    // Excess phase in cycles against fnom, on a 1 nF node that the deck starts with .ic.
    // OpenVAF's idt drops its initial value after the operating point, so a node holds the state.
    I(excess) <+ 1e-9 * (ddt(V(excess)) - (frequency - fnom));
    wave = 0.5 * amp * sin(2 * `M_PI * (V(excess) + fnom * $abstime));

    I(tp) <+ (V(tp) - vcm - wave) / rout;
    I(tn) <+ (V(tn) - vcm + wave) / rout;
  end
endmodule
