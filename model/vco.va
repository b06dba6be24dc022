// kerfclk oscillator as a phase integrator

`include "disciplines.vams"
`include "constants.vams"

module vco(vt, phase, sample);
    input vt;
    output phase, sample;
    electrical vt, phase, sample;

    // f(vt) = f0 + kv (vt - vt0) + k2 (vt - vt0)^2
    parameter real f0 = 8.0e9;
    parameter real kv = 400e6;
    parameter real k2 = 0.0;
    parameter real vt0 = 0.6;
    parameter real n = 32;
    parameter real fref = 250e6 from (0:inf);
    parameter real amp = 0.8 from [0:inf);

    real dv;
    real freq;

    analog begin
        dv = V(vt) - vt0;
        freq = f0 + kv*dv + k2*dv*dv;

        // Excess phase in cycles against n fref, held on a 1 nF node so that
        // its currents stay near a milliamp. The node has no DC path, and the
        // deck must set it with .ic because OpenVAF's idt drops its initial
        // condition after the operating point.
        I(phase) <+ 1e-9*(ddt(V(phase)) - (freq - n*fref));

        // tank at each reference sampling instant, where the carrier is a whole number of cycles
        V(sample) <+ amp*sin(2*`M_PI*V(phase));
    end
endmodule
