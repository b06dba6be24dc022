// Counts edges of a foreign clock and presents the running total in binary on clk.
// Only one Gray bit is in flight at any sampling edge, so a synchronised read is
// always the count of one instant, give or take one.
module tap_counter #(
    parameter int WIDTH = 10
) (
    input  logic             tap,
    input  logic             clk,
    input  logic             rst_n,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

    logic             tap_reset_n;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_read;

    reset_synchroniser tap_reset (
        .clk    (tap),
        .rst_n  (rst_n),
        .reset_n(tap_reset_n)
    );

    gray_counter #(.WIDTH(WIDTH)) counter (
        .clk    (tap),
        .reset_n(tap_reset_n),
        .gray   (gray)
    );

    synchroniser #(.WIDTH(WIDTH)) read (
        .clk    (clk),
        .reset_n(reset_n),
        .in     (gray),
        .out    (gray_read)
    );

    // Gray to binary
    for (genvar i = 0; i < WIDTH; i++) begin : binary
        assign count[i] = ^gray_read[WIDTH-1:i];
    end

endmodule
