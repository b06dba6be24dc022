// kerfclk loop filter

`include "disciplines.vams"

module lpf(vss, vc, vt);
    inout vss, vc, vt;
    electrical vss, vc, vt, zero;

    parameter real r = 20e3 from (0:inf);
    parameter real c1 = 21e-12 from (0:inf);
    parameter real c2 = 0.45e-12 from [0:inf);
    parameter real r3 = 2e3 from (0:inf);
    parameter real c3 = 0.5e-12 from [0:inf);

    analog begin
        I(vc, zero) <+ V(vc, zero)/r;
        I(zero, vss) <+ c1*ddt(V(zero, vss));
        I(vc, vss) <+ c2*ddt(V(vc, vss));

        // ripple pole
        I(vc, vt) <+ V(vc, vt)/r3;
        I(vt, vss) <+ c3*ddt(V(vt, vss));
    end
endmodule
