`timescale 1ps/1fs
// Behavioural loop around kerfclk_logic: band-switched oscillator with a helper that
// pulls vt, taps as divided clocks and an ILFD that locks within a range of its code.
// +case=NAME picks the fault, +stop_us=N the simulated time.
module logic_check_tb;

    localparam real F_REF = 250.0e6;
    localparam real VMID = 0.6;

    logic       clk62 = 1'b0, rst_n = 1'b0, fb = 1'b0, tap_h = 1'b0, tap_o = 1'b0, slip = 1'b0;
    logic [3:0] addr = 4'd1;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    wire  [3:0] b;
    wire  [2:0] k;
    wire        hen, sen, pre, en, wide, clr;
    wire  [7:0] rdata;

    kerfclk_logic dut (.*);

    // environment settings
    string case_name = "cold";
    real   stop_us = 60.0;
    real   band_top = 8.66e9;
    real   band_step = 82.0e6;
    real   kv = 500.0e6;
    real   slew = 0.2e6;          // V/s of the helper's pull
    real   ilfd_centre = 4.0e9;
    real   ilfd_range = 0.03;     // share of the free-running frequency
    real   fault_us = 1.0e9;
    int    dead_band = -1;        // a band whose loop never captures
    int    harmonic = 32;
    int    ratio = 2;
    bit    clock_run = 1'b1;
    bit    stuck = 1'b0;

    real   vt = VMID;
    bit    locked = 1'b0;
    real   f_vco = 8.0e9, f_ilfd = 4.0e9, f_free = 4.0e9, vt_target = VMID;

    function automatic real band_frequency(input logic [3:0] code);
        return band_top - band_step * code;
    endfunction

    always @* begin
        f_free = ilfd_centre * (1.0 + (3.5 - k) * 0.015);
    end

    // oscillator and ILFD frequencies
    always @* begin
        if (stuck)
            f_vco = 32.0 * F_REF + 10.0e6;
        else if (locked)
            f_vco = harmonic * F_REF;
        else
            f_vco = band_frequency(b) + kv * (vt - VMID);
        if (ratio == 2 && (f_vco / 2.0 - f_free < ilfd_range * f_free)
                       && (f_free - f_vco / 2.0 < ilfd_range * f_free))
            f_ilfd = f_vco / 2.0;
        else if (ratio == 3)
            f_ilfd = f_vco / 3.0;
        else
            f_ilfd = f_free;
    end

    // reference and clk62
    always begin
        #8000.0;
        if (clock_run)
            clk62 = ~clk62;
    end

    // helper and sampling loop, one step a reference cycle
    always begin
        #4000.0;
        vt_target = VMID + (32.0 * F_REF - band_frequency(b)) / kv;
        if (pre) begin
            vt = VMID;
            locked = 1'b0;
        end else if (stuck) begin
            if (hen)
                slip = 1'b1;
        end else if (hen && !locked) begin
            if (vt < vt_target)
                vt = vt + slew * 4.0e-9;
            else
                vt = vt - slew * 4.0e-9;
            if (vt > 0.9)
                vt = 0.9;
            if (vt < 0.3)
                vt = 0.3;
            if (sen && b != dead_band && vt_target > 0.3 && vt_target < 0.9
                    && (vt - vt_target) * kv < 1.0e6 && (vt_target - vt) * kv < 1.0e6) begin
                vt = vt_target;
                locked = 1'b1;
            end else begin
                slip = 1'b1;
            end
        end
        if (clr)
            slip = 1'b0;
    end

    always @(posedge clr)
        slip = 1'b0;

    // dividers; tap_h is fb divided by four as in the helper chain
    int fb_edges = 0;
    always begin
        #(0.5e12 / f_vco * 32.0);
        fb = ~fb;
        if (fb) begin
            fb_edges++;
            if (fb_edges % 2 == 0)
                tap_h = ~tap_h;
        end
    end

    initial begin
        #3300.0;
        forever begin
            #(0.5e12 / f_ilfd * 64.0);
            tap_o = ~tap_o;
        end
    end

    // faults
    initial begin
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("fault_us=%f", fault_us));
        if (case_name == "boundary")
            band_top = 8.66e9 + 37.0e6;
        else if (case_name == "nearer")
            band_top = 8.66e9 - 20.0e6;
        else if (case_name == "retry")
            dead_band = 8;
        else if (case_name == "nolock")
            ilfd_centre = 3.6e9;
        else if (case_name == "weak") begin
            ilfd_range = 0.0;
            ilfd_centre = 4.0e9 * (1.001 - 0.0075);
        end else if (case_name == "h31" || case_name == "div3" || case_name == "rail"
                     || case_name == "refstop") begin
            if (fault_us > 1.0e8)
                fault_us = 45.0;
        end else if (case_name != "cold") begin
            $display("error unknown case %s", case_name);
            $finish;
        end
        $display("case %s", case_name);
    end

    initial begin
        wait (fault_us < 1.0e8);
        #(fault_us * 1.0e6);
        $display("fault %s at %0.2f us", case_name, $realtime / 1.0e6);
        if (case_name == "h31")
            harmonic = 31;
        else if (case_name == "div3")
            ratio = 3;
        else if (case_name == "rail") begin
            stuck = 1'b1;
            #(4.0e6);
            stuck = 1'b0;
        end else if (case_name == "refstop") begin
            clock_run = 1'b0;
            #(1.0e6);
            $display("stopped status 0x%02h", rdata);
            clock_run = 1'b1;
        end
    end

    // reset, then watch the status byte
    logic [7:0] status_last = 8'h00;
    initial begin
        #40000.0;
        rst_n = 1'b1;
    end

    always @(rdata) begin
        if (addr == 4'd1 && rst_n && rdata !== status_last) begin
            $display("status 0x%02h at %0.3f us state %0d b %0d k %0d", rdata, $realtime / 1.0e6,
                     dut.state, b, k);
            status_last = rdata;
        end
    end

    initial begin
        wait (stop_us > 0.0);
        #(stop_us * 1.0e6);
        $display("final status 0x%02h", rdata);
        addr = 4'd2;
        #1.0 $display("final band 0x%02h", rdata);
        addr = 4'd3;
        #1.0 $display("final code 0x%02h", rdata);
        addr = 4'd4;
        #1.0 $display("final edges 0x%02h", rdata);
        addr = 4'd5;
        #1.0 $display("final state 0x%02h", rdata);
        addr = 4'd14;
        #1.0 $display("final map 0x%02h", rdata);
        $display("done");
        $finish;
    end

endmodule
