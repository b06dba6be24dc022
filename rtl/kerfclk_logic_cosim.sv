`timescale 1ps/1ps
// kerfclk_logic with one input and one output vector, as ngspice's d_cosim wants
module kerfclk_logic_cosim (
    input  logic [18:0] in,
    output logic [20:0] out
);

    kerfclk_logic logic_core (
        .clk62(in[0]),
        .rst_n(in[1]),
        .fb   (in[2]),
        .tap_h(in[3]),
        .tap_o(in[4]),
        .slip (in[5]),
        .addr (in[9:6]),
        .wdata(in[17:10]),
        .we   (in[18]),
        .b    (out[3:0]),
        .k    (out[6:4]),
        .hen  (out[7]),
        .sen  (out[8]),
        .pre  (out[9]),
        .en   (out[10]),
        .wide (out[11]),
        .clr  (out[12]),
        .rdata(out[20:13])
    );

endmodule
