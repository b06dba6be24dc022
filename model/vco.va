// kerfclk oscillator as a phase integrator, stepped at the reference rate

`include "disciplines.vams"
`include "constants.vams"

module vco_phase(vt, b0, b1, b2, b3, excess, freq);
  input vt, b0, b1, b2, b3;
  inout excess;
  output freq;
  electrical vt, b0, b1, b2, b3, excess, freq;

  // 1/f^2 = c0 + cb.b + sum a_g tanh((vt - v_g) / w_g) + p1 vt + p2 vt^2 + p3 vt^3, f in GHz
  parameter real c0 = 0.015625;
  parameter real cb0 = 0;
  parameter real cb1 = 0;
  parameter real cb2 = 0;
  parameter real cb3 = 0;
  parameter real p1 = 0;
  parameter real p2 = 0;
  parameter real p3 = 0;
  parameter real a1 = 0;
  parameter real v1 = 0;
  parameter real w1 = 0.1 from (0:inf);
  parameter real a2 = 0;
  parameter real v2 = 0;
  parameter real w2 = 0.1 from (0:inf);
  parameter real a3 = 0;
  parameter real v3 = 0;
  parameter real w3 = 0.1 from (0:inf);
  parameter real shift = 0;
  parameter real vdd = 1.2 from (0:inf);
  parameter real fref = 250e6 from (0:inf);
  parameter real harmonic = 32 from (0:inf);

  // a frequency in Hz held from forced_at on, whatever vt and the bands are (0 leaves the tank law)
  parameter real forced = 0 from [0:inf);
  parameter real forced_at = 0;

  real v, inverse, f;

  analog function real bit;
    input level, vdd;
    real level, vdd;
    begin
      bit = 0.5 * (1 + tanh((level - 0.5 * vdd) / (0.05 * vdd)));
    end
  endfunction

  analog begin
    v = min(max(V(vt), 0.0), vdd);
    inverse = c0 + cb0 * bit(V(b0), vdd) + cb1 * bit(V(b1), vdd) + cb2 * bit(V(b2), vdd)
              + cb3 * bit(V(b3), vdd) + p1 * v + p2 * v * v + p3 * v * v * v
              + a1 * tanh((v - v1) / w1) + a2 * tanh((v - v2) / w2) + a3 * tanh((v - v3) / w3);
    f = 1e9 / sqrt(max(inverse, 1e-6)) + shift;
    if (forced > 0 && $abstime >= forced_at)
      f = forced;
    V(freq) <+ 1e-9 * f;

    // Excess phase in cycles against harmonic x fref, on a node that the deck starts with .ic,
    // since OpenVAF's idt drops its initial condition after the operating point.
    I(excess) <+ 1e-9 * (ddt(V(excess)) - (f - harmonic * fref));

  end
endmodule
