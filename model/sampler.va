// kerfclk sampled detector with its gated pump

`include "disciplines.vams"
`include "constants.vams"

module sampler(sen, freq, excess, vc, vss);
  input sen, freq, excess;
  inout vc, vss;
  electrical sen, freq, excess, vc, vss, since;

  // mean pump current over a reference period: offset + swing sin(2 pi (x - null))
  parameter real swing = 60e-9;
  parameter real offset = 0;
  parameter real null = 0;
  parameter real hold = 1e-9 from (0:inf);
  parameter real fref = 250e6 from (0:inf);
  parameter real harmonic = 32 from (0:inf);
  parameter real vdd = 1.2 from (0:inf);

  // sampling instants at origin + k / fref for k from 0 to cycles
  parameter real origin = 0;
  parameter real cycles = 1e9;


  real cycle, after, enabled;
  integer open;

  analog begin
    // The deck puts breakpoints at every instant and at the end of every pulse, where the solver
    // takes a backward Euler step. A pulse is open from just after its instant up to and including
    // its end, so the trapezoidal steps between carry exactly hold x current.
    cycle = fref * ($abstime - origin);
    after = (cycle - floor(cycle)) / fref;
    open = cycle > 0 && floor(cycle) <= cycles && after > 1e-15 && after <= hold + 1e-15;

    // The phase at the instant is the tank's phase now less the excess gained since then, so no
    // node has to hold a sample. That gain is integrated on its own node while the pump is open.
    // Between pulses the node is tied to zero with a time constant of 1e-18 s, which the backward
    // Euler step at the pulse's end brings down to a few 1e-9 cycle at once. The node's currents are
    // scaled below abstol, so that this drop does not count as a truncation error.
    I(since) <+ 1e-20 * (ddt(V(since)) - (open ? 1e9 * V(freq) - harmonic * fref : -1e18 * V(since)));

    enabled = 0.5 * (1 + tanh((V(sen) - 0.5 * vdd) / (0.05 * vdd)));
    I(vss, vc) <+ (open ? enabled / (hold * fref) : 0)
                 * (offset + swing * sin(2 * `M_PI * (V(excess) - V(since) - null)));
  end
endmodule
