// kerfclk injection-locked divider as Adler's equation on its output phase

`include "disciplines.vams"
`include "constants.vams"

module adler(k0, k1, k2, freq, psi, rate);
  input k0, k1, k2, freq;
  inout psi;
  output rate;
  electrical k0, k1, k2, freq, psi, rate;

  // free-running frequency of each code (Hz), code 0 highest
  parameter real free0 = 4.24e9;
  parameter real free1 = 4.18e9;
  parameter real free2 = 4.12e9;
  parameter real free3 = 4.06e9;
  parameter real free4 = 4.00e9;
  parameter real free5 = 3.94e9;
  parameter real free6 = 3.88e9;
  parameter real free7 = 3.82e9;
  parameter real lock = 110e6 from [0:inf);
  parameter real ratio = 2 from (0:inf);
  parameter real vdd = 1.2 from (0:inf);

  // from stuck_at on, the output is the tank divided by stuck whatever the code (0 never)
  parameter real stuck = 0 from [0:inf);
  parameter real stuck_at = 0;

  // how far psi may move in a step
  parameter real stride = 0.05 from (0:inf);

  real s0, s1, s2, code, drift, divide;

  analog function real bit;
    input level, vdd;
    real level, vdd;
    begin
      bit = 0.5 * (1 + tanh((level - 0.5 * vdd) / (0.05 * vdd)));
    end
  endfunction

  analog begin
    s0 = bit(V(k0), vdd);
    s1 = bit(V(k1), vdd);
    s2 = bit(V(k2), vdd);
    code = (1 - s2) * ((1 - s1) * ((1 - s0) * free0 + s0 * free1) + s1 * ((1 - s0) * free2 + s0 * free3))
           + s2 * ((1 - s1) * ((1 - s0) * free4 + s0 * free5) + s1 * ((1 - s0) * free6 + s0 * free7));

    // psi = output phase - tank phase / ratio, in cycles
    drift = code - 1e9 * V(freq) / ratio - lock * sin(2 * `M_PI * V(psi));
    divide = ratio;
    if (stuck > 0 && $abstime >= stuck_at) begin
      drift = 0;
      divide = stuck;
    end
    I(psi) <+ 1e-9 * (ddt(V(psi)) - drift);

    // the output's frequency in GHz, for the monitor divider
    V(rate) <+ 1e-9 * (1e9 * V(freq) / divide + drift);

    // A beating divider moves at most stride a step.
    $bound_step(stride / max(abs(drift), 1.0));
  end
endmodule
