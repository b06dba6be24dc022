// Register block on clk62. Reads are combinational from addr, and the status byte
// takes the watchdog's own flag directly, so lock reads low while clk62 is stopped.
module registers (
    input  logic              clk,
    input  logic              reset_n,
    input  logic [3:0]        addr,
    input  logic [7:0]        wdata,
    input  logic              we,
    output logic [7:0]        rdata,

    output logic              start,
    output logic              manual,
    output logic              band_force,
    output logic              code_force,
    output logic [3:0]        band_value,
    output logic [2:0]        code_value,

    input  logic              lock,
    input  logic              lol,
    input  logic              cal_err,
    input  logic              band_err,
    input  logic              harmonic_err,
    input  logic              division_err,
    input  logic              watchdog_seen,
    input  logic              watchdog_fired,

    input  logic [3:0]        b,
    input  logic [2:0]        k,
    input  logic [3:0]        state,
    input  logic              retried,
    input  logic              wide,
    input  logic [2:0]        lower_edge,
    input  logic [2:0]        upper_edge,
    input  logic              edges_valid,
    input  logic [7:0]        lock_map,
    input  logic signed [9:0] drift,
    input  logic [9:0]        count_fb,
    input  logic [9:0]        count_h,
    input  logic [9:0]        count_o,
    input  logic [1:0]        window_length,
    input  logic              window_busy
);

    // writable fields
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start      <= 1'b1;
            manual     <= 1'b0;
            band_force <= 1'b0;
            code_force <= 1'b0;
            band_value <= 4'd8;
            code_value <= 3'd3;
        end else if (we) begin
            case (addr)
                4'd0: {code_force, band_force, manual, start} <= wdata[3:0];
                4'd2: band_value <= wdata[3:0];
                4'd3: code_value <= wdata[2:0];
                default: ;
            endcase
        end
    end

    logic [7:0] status;
    logic       drift_clipped;

    assign status = {1'b0,
                     watchdog_seen | watchdog_fired,
                     division_err,
                     harmonic_err,
                     band_err,
                     cal_err,
                     lol | watchdog_fired,
                     lock & ~watchdog_fired};

    // drift beyond a signed byte reads as the byte's end
    logic signed [7:0] drift_byte;
    assign drift_clipped = drift > 10'sd127 || drift < -10'sd128;
    assign drift_byte = drift_clipped ? (drift[9] ? 8'sh80 : 8'sh7f) : 8'(drift);

    logic [7:0] fb_low, h_low, o_low;
    logic [1:0] fb_high, h_high, o_high;
    assign {fb_high, fb_low} = count_fb;
    assign {h_high, h_low} = count_h;
    assign {o_high, o_low} = count_o;

    always_comb begin
        case (addr)
            4'd0:  rdata = {4'd0, code_force, band_force, manual, start};
            4'd1:  rdata = status;
            4'd2:  rdata = {b, band_value};
            4'd3:  rdata = {1'b0, k, 1'b0, code_value};
            4'd4:  rdata = {edges_valid, upper_edge, 1'b0, lower_edge};
            4'd5:  rdata = {1'b0, wide, retried, window_busy, state};
            4'd6:  rdata = fb_low;
            4'd7:  rdata = {6'd0, fb_high};
            4'd8:  rdata = h_low;
            4'd9:  rdata = {6'd0, h_high};
            4'd10: rdata = o_low;
            4'd11: rdata = {6'd0, o_high};
            4'd12: rdata = {6'd0, window_length};
            4'd13: rdata = drift_byte;
            4'd14: rdata = lock_map;
            default: rdata = 8'd0;
        endcase
    end

endmodule
