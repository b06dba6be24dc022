// Control logic of kerfclk: counters for fb and both taps, the sequencer, the
// reference watchdog and the register block. Every tap is counted in its own clock
// domain and read on clk62 through synchronisers, since clk62 sampling a tap
// directly would alias it to DC.
module kerfclk_logic (
    input  logic       clk62,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       tap_h,
    input  logic       tap_o,
    input  logic       slip,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [3:0] b,
    output logic [2:0] k,
    output logic       hen,
    output logic       sen,
    output logic       pre,
    output logic       en,
    output logic       wide,
    output logic       clr,
    output logic [7:0] rdata
);

    logic              reset_n;
    logic [9:0]        live_fb, live_h, live_o;
    logic              slip_sync;
    logic              toggle;
    logic              watchdog_fired, watchdog_sync, watchdog_acknowledge;

    logic              start, manual, band_force, code_force;
    logic [3:0]        band_value;
    logic [2:0]        code_value;

    logic              window_start, window_busy, window_done;
    logic [1:0]        window_length;
    logic [9:0]        count_fb, count_h, count_o;

    logic              lock, lol, cal_err, band_err, harmonic_err, division_err, watchdog_seen;
    logic [3:0]        state;
    logic              retried, edges_valid;
    logic [2:0]        lower_edge, upper_edge;
    logic [7:0]        lock_map;
    logic signed [9:0] drift;

    reset_synchroniser clock_reset (
        .clk    (clk62),
        .rst_n  (rst_n),
        .reset_n(reset_n)
    );

    // counters
    tap_counter fb_counter (
        .tap    (fb),
        .clk    (clk62),
        .rst_n  (rst_n),
        .reset_n(reset_n),
        .count  (live_fb)
    );

    tap_counter helper_counter (
        .tap    (tap_h),
        .clk    (clk62),
        .rst_n  (rst_n),
        .reset_n(reset_n),
        .count  (live_h)
    );

    tap_counter output_counter (
        .tap    (tap_o),
        .clk    (clk62),
        .rst_n  (rst_n),
        .reset_n(reset_n),
        .count  (live_o)
    );

    window_counter window (
        .clk     (clk62),
        .reset_n (reset_n),
        .start   (window_start),
        .length  (window_length),
        .live_fb (live_fb),
        .live_h  (live_h),
        .live_o  (live_o),
        .busy    (window_busy),
        .done    (window_done),
        .count_fb(count_fb),
        .count_h (count_h),
        .count_o (count_o)
    );

    // slip and the watchdog's flag into clk62
    synchroniser #(.WIDTH(2)) flags (
        .clk    (clk62),
        .reset_n(reset_n),
        .in     ({watchdog_fired, slip}),
        .out    ({watchdog_sync, slip_sync})
    );

    always_ff @(posedge clk62 or negedge reset_n) begin
        if (!reset_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    watchdog reference_watchdog (
        .tap_h      (tap_h),
        .rst_n      (rst_n),
        .toggle     (toggle),
        .acknowledge(watchdog_acknowledge),
        .fired      (watchdog_fired)
    );

    sequencer control (
        .clk                 (clk62),
        .reset_n             (reset_n),
        .start               (start),
        .manual              (manual),
        .band_force          (band_force),
        .code_force          (code_force),
        .band_value          (band_value),
        .code_value          (code_value),
        .slip                (slip_sync),
        .watchdog            (watchdog_sync),
        .watchdog_acknowledge(watchdog_acknowledge),
        .live_h              (live_h),
        .live_o              (live_o),
        .window_start        (window_start),
        .window_length       (window_length),
        .window_done         (window_done),
        .count_fb            (count_fb),
        .count_h             (count_h),
        .count_o             (count_o),
        .b                   (b),
        .k                   (k),
        .en                  (en),
        .pre                 (pre),
        .hen                 (hen),
        .sen                 (sen),
        .wide                (wide),
        .clr                 (clr),
        .lock                (lock),
        .lol                 (lol),
        .cal_err             (cal_err),
        .band_err            (band_err),
        .harmonic_err        (harmonic_err),
        .division_err        (division_err),
        .watchdog_seen       (watchdog_seen),
        .state               (state),
        .retried             (retried),
        .lower_edge          (lower_edge),
        .upper_edge          (upper_edge),
        .edges_valid         (edges_valid),
        .lock_map            (lock_map),
        .drift               (drift)
    );

    registers register_block (
        .clk           (clk62),
        .reset_n       (reset_n),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .start         (start),
        .manual        (manual),
        .band_force    (band_force),
        .code_force    (code_force),
        .band_value    (band_value),
        .code_value    (code_value),
        .lock          (lock),
        .lol           (lol),
        .cal_err       (cal_err),
        .band_err      (band_err),
        .harmonic_err  (harmonic_err),
        .division_err  (division_err),
        .watchdog_seen (watchdog_seen),
        .watchdog_fired(watchdog_fired),
        .b             (b),
        .k             (k),
        .state         (state),
        .retried       (retried),
        .wide          (wide),
        .lower_edge    (lower_edge),
        .upper_edge    (upper_edge),
        .edges_valid   (edges_valid),
        .lock_map      (lock_map),
        .drift         (drift),
        .count_fb      (count_fb),
        .count_h       (count_h),
        .count_o       (count_o),
        .window_length (window_length),
        .window_busy   (window_busy)
    );

endmodule
