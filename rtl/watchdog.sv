// Runs on tap_h and fires when clk62's toggle has not changed for 8 tap_h cycles,
// so a stopped reference cannot leave lock standing. The flag stays up until clk62
// acknowledges it, which it can only do once it runs again.
module watchdog (
    input  logic tap_h,
    input  logic rst_n,
    input  logic toggle,
    input  logic acknowledge,
    output logic fired
);

    logic       reset_n;
    logic       toggle_sync;
    logic       toggle_last;
    logic       acknowledge_sync;
    logic [2:0] quiet;

    reset_synchroniser tap_reset (
        .clk    (tap_h),
        .rst_n  (rst_n),
        .reset_n(reset_n)
    );

    synchroniser #(.WIDTH(2)) inputs (
        .clk    (tap_h),
        .reset_n(reset_n),
        .in     ({acknowledge, toggle}),
        .out    ({acknowledge_sync, toggle_sync})
    );

    always_ff @(posedge tap_h or negedge reset_n) begin
        if (!reset_n) begin
            toggle_last <= 1'b0;
            quiet       <= '0;
            fired       <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;
            if (toggle_sync != toggle_last)
                quiet <= '0;
            else if (quiet != 3'd7)
                quiet <= quiet + 1'b1;

            if (acknowledge_sync)
                fired <= 1'b0;
            else if (quiet == 3'd7 && toggle_sync == toggle_last)
                fired <= 1'b1;
        end
    end

endmodule
