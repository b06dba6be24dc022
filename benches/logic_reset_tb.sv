`timescale 1ps/1ps
// Holds kerfclk_logic in reset with every input at a known level, then prints every
// output and rdata at each address, once in reset and once just after release.
module logic_reset_tb;

    logic       clk62 = 1'b0, rst_n = 1'b0, fb = 1'b0, tap_h = 1'b0, tap_o = 1'b0, slip = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    wire  [3:0] b;
    wire  [2:0] k;
    wire        hen, sen, pre, en, wide, clr;
    wire  [7:0] rdata;

    kerfclk_logic dut (.*);

    always #8000 clk62 = ~clk62;
    always #2000 fb = ~fb;
    always #8100 tap_h = ~tap_h;
    always #7900 tap_o = ~tap_o;

    task automatic show(input string phase);
        $display("check %s outputs %b %b %b %b %b %b %b %b", phase, b, k, hen, sen, pre, en, wide, clr);
        for (int i = 0; i < 16; i++) begin
            addr = 4'(i);
            #1;
            $display("check %s rdata %0d %b", phase, i, rdata);
        end
        addr = 4'd0;
    endtask

    initial begin
        #(5 * 16000 + 4000);
        show("reset");
        rst_n = 1'b1;
        #(4 * 16000);
        show("released");
        $display("done");
        $finish;
    end

endmodule
