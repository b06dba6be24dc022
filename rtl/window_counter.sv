// Counts fb, tap_h and tap_o over a window of 64, 128 or 256 clk62 cycles
module window_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic [1:0]       length,
    input  logic [WIDTH-1:0] live_fb,
    input  logic [WIDTH-1:0] live_h,
    input  logic [WIDTH-1:0] live_o,
    output logic             busy,
    output logic             done,
    output logic [WIDTH-1:0] count_fb,
    output logic [WIDTH-1:0] count_h,
    output logic [WIDTH-1:0] count_o
);

    localparam logic [1:0] W64 = 2'd0, W128 = 2'd1;

    logic [7:0]       remaining;
    logic [WIDTH-1:0] first_fb, first_h, first_o;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            remaining <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            first_fb  <= '0;
            first_h   <= '0;
            first_o   <= '0;
            count_fb  <= '0;
            count_h   <= '0;
            count_o   <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy      <= 1'b1;
                remaining <= (length == W64) ? 8'd63 : (length == W128) ? 8'd127 : 8'd255;
                first_fb  <= live_fb;
                first_h   <= live_h;
                first_o   <= live_o;
            end else if (busy) begin
                if (remaining == 8'd0) begin
                    busy     <= 1'b0;
                    done     <= 1'b1;
                    count_fb <= live_fb - first_fb;
                    count_h  <= live_h - first_h;
                    count_o  <= live_o - first_o;
                end else begin
                    remaining <= remaining - 1'b1;
                end
            end
        end
    end

endmodule
