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

  // Windowed carrier: full swing through the sampler's track phase, from lead before the dummy's edge
  // (edge2, ck rising) to lag after the sampler's (edge1, ck falling), raised-cosine fades of length
  // fade either side, vcm through the rest of the hold phase. The step is held to fine from before ahead
  // of each edge to after behind it, to medium elsewhere in the track phase, and may grow to coarse in
  // the hold phase. A zero fade gives the full carrier everywhere and leaves the step alone.
  parameter real tref = 4e-9;
  parameter real edge1 = 0;
  parameter real edge2 = 2e-9;
  parameter real lead = 300e-12;
  parameter real lag = 100e-12;
  parameter real fade = 0;
  parameter real before = 500e-12;
  parameter real after = 300e-12;
  parameter real fine = 2.5e-12;
  parameter real medium = 10e-12;
  parameter real coarse = 20e-12;

  real frequency, wave, envelope, span, since, other, bound;

  analog begin
    frequency = f0 + kv * (V(vt) - vt0) + k2 * (V(vt) - vt0) * (V(vt) - vt0);

    // Excess phase in cycles against fnom, on a 1 nF node that the deck starts with .ic.
    // OpenVAF's idt drops its initial value after the operating point, so a node holds the state.
    I(excess) <+ 1e-9 * (ddt(V(excess)) - (frequency - fnom));
    wave = 0.5 * amp * sin(2 * `M_PI * (V(excess) + fnom * $abstime));

    envelope = 1;
    if (fade > 0) begin
      // time since the fade-in starts, and the length of the whole span with its fades
      span = fade + lead + (edge1 - edge2 - tref * floor((edge1 - edge2) / tref)) + lag + fade;
      since = $abstime - edge2 + lead + fade;
      since = since - tref * floor(since / tref);
      envelope = 0;
      if (since < fade)
        envelope = 0.5 * (1 - cos(`M_PI * since / fade));
      else if (since <= span - fade)
        envelope = 1;
      else if (since < span)
        envelope = 0.5 * (1 + cos(`M_PI * (since - span + fade) / fade));

      // time since each fine span starts: fine inside, else medium up to the sampler's span in the
      // track phase and coarse up to the dummy's in the hold phase
      since = $abstime - edge1 + before;
      since = since - tref * floor(since / tref);
      other = $abstime - edge2 + before;
      other = other - tref * floor(other / tref);
      if (since <= before + after || other <= before + after)
        bound = fine;
      else if (other < since)
        bound = max(fine, min(medium, tref - since));
      else
        bound = max(fine, min(coarse, tref - other));
      $bound_step(bound);
    end

    I(tp) <+ (V(tp) - vcm - envelope * wave) / rout;
    I(tn) <+ (V(tn) - vcm + envelope * wave) / rout;
  end
endmodule
