// Calibration and lock sequencer on clk62. After the bias settles it searches the
// oscillator band against 8.0 GHz with vt held at vmid, lets the helper pull, centres
// the ILFD code in its locked run and then checks both taps and slip every 256 cycles.
// Every window is preceded by a short settle with clr pulsed, and is judged a few
// cycles after it ends so that a late slip is still seen.
module sequencer (
    input  logic              clk,
    input  logic              reset_n,

    input  logic              start,
    input  logic              manual,
    input  logic              band_force,
    input  logic              code_force,
    input  logic [3:0]        band_value,
    input  logic [2:0]        code_value,

    input  logic              slip,
    input  logic              watchdog,
    output logic              watchdog_acknowledge,

    input  logic [9:0]        live_h,
    input  logic [9:0]        live_o,
    output logic              window_start,
    output logic [1:0]        window_length,
    input  logic              window_done,
    input  logic [9:0]        count_fb,
    input  logic [9:0]        count_h,
    input  logic [9:0]        count_o,

    output logic [3:0]        b,
    output logic [2:0]        k,
    output logic              en,
    output logic              pre,
    output logic              hen,
    output logic              sen,
    output logic              wide,
    output logic              clr,

    output logic              lock,
    output logic              lol,
    output logic              cal_err,
    output logic              band_err,
    output logic              harmonic_err,
    output logic              division_err,
    output logic              watchdog_seen,

    output logic [3:0]        state,
    output logic              retried,
    output logic [2:0]        lower_edge,
    output logic [2:0]        upper_edge,
    output logic              edges_valid,
    output logic [7:0]        lock_map,
    output logic signed [9:0] drift
);

    // states
    localparam logic [3:0] IDLE = 4'd0, BIAS = 4'd1, BAND = 4'd2, PULL = 4'd3,
                           CENTRE = 4'd4, CHECK = 4'd5, LOCKED = 4'd6, HALT = 4'd7,
                           PRESET = 4'd8;

    // phases of one measurement
    localparam logic [1:0] REST = 2'd0, SETTLE = 2'd1, RUN = 2'd2, TAIL = 2'd3;

    localparam logic [1:0] W64 = 2'd0, W128 = 2'd1, W256 = 2'd2;

    localparam logic [9:0] SETTLE_CYCLES = 10'd4;
    localparam logic [9:0] TAIL_CYCLES = 10'd2;
    localparam logic [9:0] BIAS_CYCLES = 10'd64;
    localparam logic [9:0] PULL_LIMIT = 10'd1000;

    function automatic logic near(input logic [9:0] x, input logic [9:0] y);
        logic [9:0] d;
        d = x - y;
        return d == 10'd0 || d == 10'd1 || d == 10'h3ff;
    endfunction

    function automatic logic [9:0] distance(input logic [9:0] x, input logic [9:0] y);
        return (x >= y) ? x - y : y - x;
    endfunction

    // registers
    logic [1:0]        phase;
    logic [9:0]        timer;
    logic [9:0]        pull_time;
    logic              slip_seen;
    logic [2:0]        step;
    logic [3:0]        search;
    logic [3:0]        pair_first;
    logic [9:0]        pair_distance;
    logic [3:0]        alternate;
    logic [9:0]        drift_origin;
    logic              drift_armed;

    logic [1:0]        phase_n;
    logic [9:0]        timer_n;
    logic [9:0]        pull_time_n;
    logic              slip_seen_n;
    logic [2:0]        step_n;
    logic [3:0]        search_n;
    logic [3:0]        pair_first_n;
    logic [9:0]        pair_distance_n;
    logic [3:0]        alternate_n;
    logic [9:0]        drift_origin_n;
    logic              drift_armed_n;
    logic [3:0]        state_n;
    logic              retried_n;
    logic [3:0]        b_n;
    logic [2:0]        k_n;
    logic              wide_n;
    logic              window_start_n;
    logic [1:0]        window_length_n;
    logic              lock_n, lol_n, cal_err_n, band_err_n;
    logic              harmonic_err_n, division_err_n, watchdog_seen_n;
    logic [2:0]        lower_edge_n, upper_edge_n;
    logic              edges_valid_n;
    logic [7:0]        lock_map_n;
    logic signed [9:0] drift_n;

    // judging a finished window
    logic              decide;
    logic              h_near, o_near, o_follows, drift_small, check_pass;
    logic [9:0]        drift_now;
    logic [2:0]        run_low, run_high, middle, neighbour;
    logic              run_found, run_whole;

    assign decide = (phase == TAIL) && (timer == 10'd0);
    assign h_near = near(count_h, 10'd256);
    assign o_near = near(count_o, 10'd256);
    assign o_follows = near(count_o, count_h);
    assign drift_now = (live_o - live_h) - drift_origin;
    assign drift_small = $signed(drift) >= -10'sd2 && $signed(drift) <= 10'sd2;
    assign check_pass = !slip_seen && h_near && o_near && o_follows && drift_small;

    // edges of the locked run in lock_map
    always_comb begin
        run_found = 1'b0;
        run_low = 3'd0;
        run_high = 3'd0;
        for (int i = 7; i >= 0; i--)
            if (lock_map[i]) begin
                run_low = 3'(i);
                run_found = 1'b1;
            end
        for (int i = 0; i < 8; i++)
            if (lock_map[i])
                run_high = 3'(i);
        run_whole = 1'b1;
        for (int i = 0; i < 8; i++)
            if (3'(i) > run_low && 3'(i) < run_high && !lock_map[i])
                run_whole = 1'b0;
        middle = 3'(({1'b0, run_low} + {1'b0, run_high}) >> 1);
        neighbour = (middle == 3'd7) ? 3'd6 : middle + 3'd1;
    end

    always_comb begin
        phase_n = phase;
        timer_n = timer;
        pull_time_n = pull_time;
        slip_seen_n = slip_seen;
        step_n = step;
        search_n = search;
        pair_first_n = pair_first;
        pair_distance_n = pair_distance;
        alternate_n = alternate;
        drift_origin_n = drift_origin;
        drift_armed_n = drift_armed;
        state_n = state;
        retried_n = retried;
        b_n = b;
        k_n = k;
        wide_n = wide;
        window_start_n = 1'b0;
        window_length_n = window_length;
        lock_n = lock;
        lol_n = lol;
        cal_err_n = cal_err;
        band_err_n = band_err;
        harmonic_err_n = harmonic_err;
        division_err_n = division_err;
        watchdog_seen_n = watchdog_seen;
        lower_edge_n = lower_edge;
        upper_edge_n = upper_edge;
        edges_valid_n = edges_valid;
        lock_map_n = lock_map;
        drift_n = drift;

        // measurement phases
        case (phase)
            SETTLE: begin
                if (timer == 10'd0) begin
                    phase_n = RUN;
                    window_start_n = 1'b1;
                    slip_seen_n = 1'b0;
                    if (!drift_armed && (state == CHECK || state == LOCKED)) begin
                        drift_origin_n = live_o - live_h;
                        drift_armed_n = 1'b1;
                    end
                end else begin
                    timer_n = timer - 1'b1;
                end
            end
            RUN: begin
                if (slip)
                    slip_seen_n = 1'b1;
                if (window_done) begin
                    phase_n = TAIL;
                    timer_n = TAIL_CYCLES - 1'b1;
                    if (drift_armed)
                        drift_n = $signed(drift_now);
                end
            end
            TAIL: begin
                if (slip)
                    slip_seen_n = 1'b1;
                if (timer != 10'd0)
                    timer_n = timer - 1'b1;
                else
                    phase_n = REST;
            end
            default: ;
        endcase

        if (state == PULL)
            pull_time_n = pull_time + 1'b1;

        case (state)
            IDLE: begin
                if (start) begin
                    state_n = BIAS;
                    timer_n = BIAS_CYCLES - 1'b1;
                    phase_n = REST;
                    lock_n = 1'b0;
                    lol_n = 1'b0;
                    cal_err_n = 1'b0;
                    band_err_n = 1'b0;
                    harmonic_err_n = 1'b0;
                    division_err_n = 1'b0;
                    watchdog_seen_n = 1'b0;
                    edges_valid_n = 1'b0;
                    lock_map_n = '0;
                    drift_n = '0;
                    retried_n = 1'b0;
                end
            end

            // step 1, bias on with vt held at vmid
            BIAS, PRESET: begin
                if (timer != 10'd0) begin
                    timer_n = timer - 1'b1;
                end else if (state == PRESET || band_force) begin
                    state_n = PULL;
                    pull_time_n = '0;
                    wide_n = 1'b0;
                    if (band_force)
                        b_n = band_value;
                    phase_n = SETTLE;
                    timer_n = SETTLE_CYCLES - 1'b1;
                    window_length_n = W256;
                end else begin
                    state_n = BAND;
                    step_n = '0;
                    search_n = '0;
                    b_n = 4'b1000;
                    phase_n = SETTLE;
                    timer_n = SETTLE_CYCLES - 1'b1;
                    window_length_n = W64;
                end
            end

            // step 2, four binary steps then the nearer of the last two codes
            BAND: if (decide) begin
                phase_n = SETTLE;
                timer_n = SETTLE_CYCLES - 1'b1;
                step_n = step + 1'b1;
                if (step < 3'd4) begin
                    // a count at or above 256 means at or above 8.0 GHz, so the bit stays
                    search_n = (count_fb >= 10'd256) ? b : (b & ~(4'b1000 >> step));
                    if (step == 3'd3) begin
                        pair_first_n = (search_n == 4'd15) ? 4'd14 : search_n;
                        b_n = pair_first_n;
                        window_length_n = W128;
                    end else begin
                        b_n = search_n | (4'b0100 >> step);
                    end
                end else if (step == 3'd4) begin
                    pair_distance_n = distance(count_fb, 10'd512);
                    b_n = pair_first + 1'b1;
                end else begin
                    if (distance(count_fb, 10'd512) < pair_distance) begin
                        b_n = pair_first + 1'b1;
                        alternate_n = pair_first;
                    end else begin
                        b_n = pair_first;
                        alternate_n = pair_first + 1'b1;
                    end
                    state_n = PULL;
                    pull_time_n = '0;
                    wide_n = 1'b0;
                    window_length_n = W256;
                end
            end

            // step 3, the helper pulls; wide once tap_h reads within one count
            PULL: begin
                if (pull_time >= PULL_LIMIT) begin
                    phase_n = REST;
                    wide_n = 1'b0;
                    if (!retried && !band_force) begin
                        state_n = PRESET;
                        retried_n = 1'b1;
                        b_n = alternate;
                        timer_n = BIAS_CYCLES - 1'b1;
                    end else begin
                        state_n = HALT;
                        band_err_n = 1'b1;
                        if (!h_near)
                            harmonic_err_n = 1'b1;
                    end
                end else if (decide) begin
                    phase_n = SETTLE;
                    timer_n = SETTLE_CYCLES - 1'b1;
                    if (!h_near) begin
                        wide_n = 1'b0;
                    end else if (!wide) begin
                        wide_n = 1'b1;
                    end else if (!slip_seen) begin
                        if (code_force) begin
                            state_n = CHECK;
                            k_n = code_value;
                            drift_armed_n = 1'b0;
                        end else begin
                            state_n = CENTRE;
                            step_n = '0;
                            k_n = '0;
                            lock_map_n = '0;
                            window_length_n = W64;
                        end
                    end
                end
            end

            // step 4, sweep every ILFD code, then check a neighbour of the middle
            CENTRE: if (decide) begin
                phase_n = SETTLE;
                timer_n = SETTLE_CYCLES - 1'b1;
                if (step == 3'd0 && window_length == W64) begin
                    lock_map_n[k] = o_follows;
                    if (k != 3'd7) begin
                        k_n = k + 1'b1;
                    end else begin
                        step_n = 3'd1;
                    end
                end
                if (step == 3'd0 && window_length == W64 && k == 3'd7) begin
                    // the run is judged on the map including the last code
                    phase_n = REST;
                end else if (step == 3'd1) begin
                    if (!o_follows) begin
                        state_n = HALT;
                        cal_err_n = 1'b1;
                        phase_n = REST;
                    end else begin
                        state_n = CHECK;
                        k_n = middle;
                        drift_armed_n = 1'b0;
                        window_length_n = W256;
                    end
                end
            end

            CHECK, LOCKED: if (decide) begin
                phase_n = SETTLE;
                timer_n = SETTLE_CYCLES - 1'b1;
                if (check_pass) begin
                    state_n = LOCKED;
                    lock_n = 1'b1;
                end else begin
                    if (lock)
                        lol_n = 1'b1;
                    lock_n = 1'b0;
                    if (!h_near)
                        harmonic_err_n = 1'b1;
                    if (!o_follows)
                        division_err_n = 1'b1;
                    if (!drift_small)
                        cal_err_n = 1'b1;
                    if (manual) begin
                        state_n = CHECK;
                    end else begin
                        state_n = BAND;
                        step_n = '0;
                        search_n = '0;
                        b_n = 4'b1000;
                        wide_n = 1'b0;
                        retried_n = 1'b0;
                        drift_armed_n = 1'b0;
                        window_length_n = W64;
                    end
                end
            end

            default: ;
        endcase

        // judging the sweep once the last code's result is in the map
        if (state == CENTRE && step == 3'd1 && phase == REST) begin
            if (!run_found || !run_whole) begin
                state_n = HALT;
                cal_err_n = 1'b1;
                edges_valid_n = run_found;
            end else begin
                k_n = neighbour;
                edges_valid_n = 1'b1;
                phase_n = SETTLE;
                timer_n = SETTLE_CYCLES - 1'b1;
                window_length_n = W256;
            end
            lower_edge_n = run_low;
            upper_edge_n = run_high;
        end

        // a stopped reference seen once clk62 runs again
        if (watchdog && !watchdog_acknowledge && state != IDLE) begin
            watchdog_seen_n = 1'b1;
            lol_n = 1'b1;
            lock_n = 1'b0;
            if (!manual && state != BIAS && state != HALT) begin
                state_n = BAND;
                step_n = '0;
                search_n = '0;
                b_n = 4'b1000;
                wide_n = 1'b0;
                retried_n = 1'b0;
                drift_armed_n = 1'b0;
                phase_n = SETTLE;
                timer_n = SETTLE_CYCLES - 1'b1;
                window_length_n = W64;
            end
        end

        if (!start) begin
            state_n = IDLE;
            phase_n = REST;
            lock_n = 1'b0;
            wide_n = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            phase <= REST;
            timer <= '0;
            pull_time <= '0;
            slip_seen <= 1'b0;
            step <= '0;
            search <= '0;
            pair_first <= '0;
            pair_distance <= '0;
            alternate <= '0;
            drift_origin <= '0;
            drift_armed <= 1'b0;
            retried <= 1'b0;
            b <= 4'b1000;
            k <= 3'd3;
            en <= 1'b0;
            pre <= 1'b1;
            hen <= 1'b0;
            sen <= 1'b0;
            wide <= 1'b0;
            clr <= 1'b1;
            window_start <= 1'b0;
            window_length <= W64;
            watchdog_acknowledge <= 1'b0;
            lock <= 1'b0;
            lol <= 1'b0;
            cal_err <= 1'b0;
            band_err <= 1'b0;
            harmonic_err <= 1'b0;
            division_err <= 1'b0;
            watchdog_seen <= 1'b0;
            lower_edge <= '0;
            upper_edge <= '0;
            edges_valid <= 1'b0;
            lock_map <= '0;
            drift <= '0;
        end else begin
            state <= state_n;
            phase <= phase_n;
            timer <= timer_n;
            pull_time <= pull_time_n;
            slip_seen <= slip_seen_n;
            step <= step_n;
            search <= search_n;
            pair_first <= pair_first_n;
            pair_distance <= pair_distance_n;
            alternate <= alternate_n;
            drift_origin <= drift_origin_n;
            drift_armed <= drift_armed_n;
            retried <= retried_n;
            b <= b_n;
            k <= k_n;
            wide <= wide_n;
            window_start <= window_start_n;
            window_length <= window_length_n;
            watchdog_acknowledge <= watchdog;
            lock <= lock_n;
            lol <= lol_n;
            cal_err <= cal_err_n;
            band_err <= band_err_n;
            harmonic_err <= harmonic_err_n;
            division_err <= division_err_n;
            watchdog_seen <= watchdog_seen_n;
            lower_edge <= lower_edge_n;
            upper_edge <= upper_edge_n;
            edges_valid <= edges_valid_n;
            lock_map <= lock_map_n;
            drift <= drift_n;

            // analog controls follow the next state, so they change with it and never glitch
            en <= state_n != IDLE;
            pre <= state_n == IDLE || state_n == BIAS || state_n == BAND || state_n == PRESET;
            hen <= state_n == PULL || state_n == CENTRE || state_n == CHECK
                   || state_n == LOCKED || state_n == HALT;
            sen <= state_n == PULL || state_n == CENTRE || state_n == CHECK
                   || state_n == LOCKED || state_n == HALT;
            clr <= state_n == IDLE || (phase_n == SETTLE && timer_n >= SETTLE_CYCLES - 2'd2);
        end
    end

endmodule
