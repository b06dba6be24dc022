// kerfclk loop filter with its preset switch and the pump's output compliance

`include "disciplines.vams"

module loop_filter(vss, vc, vt, vz, vmid, pre);
  inout vss, vc, vt, vz, vmid;
  input pre;
  electrical vss, vc, vt, vz, vmid, pre;

  parameter real r = 20e3 from (0:inf);
  parameter real c1 = 21e-12 from (0:inf);
  parameter real c2 = 0.45e-12 from [0:inf);
  parameter real r3 = 2e3 from (0:inf);
  parameter real c3 = 0.4e-12 from [0:inf);
  parameter real ron = 500 from (0:inf);
  parameter real vdd = 1.2 from (0:inf);

  // Past a rail the pump's output stage leaves saturation, here a 1 kohm softly switched in.
  parameter real rail = 1e3 from (0:inf);
  parameter real knee = 0.01 from (0:inf);

  real closed, high, low;

  analog function real softplus;
    input u;
    real u;
    begin
      softplus = max(u, 0.0) + ln(1 + exp(-abs(u)));
    end
  endfunction

  analog begin
    I(vc, vz) <+ V(vc, vz) / r;
    I(vz, vss) <+ c1 * ddt(V(vz, vss));
    I(vc, vss) <+ c2 * ddt(V(vc, vss));

    // ripple pole
    I(vc, vt) <+ V(vc, vt) / r3;
    I(vt, vss) <+ c3 * ddt(V(vt, vss));

    // preset
    closed = 0.5 * (1 + tanh((V(pre, vss) - 0.5 * vdd) / (0.05 * vdd)));
    I(vc, vmid) <+ closed * V(vc, vmid) / ron;
    I(vt, vmid) <+ closed * V(vt, vmid) / ron;

    // rails
    high = knee * softplus((V(vc, vss) - vdd) / knee);
    low = knee * softplus(-V(vc, vss) / knee);
    I(vc, vss) <+ (high - low) / rail;
  end
endmodule
