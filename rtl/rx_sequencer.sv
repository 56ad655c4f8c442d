// Training sequencer

module rx_sequencer (
    input  logic          clk,
    input  logic          rst_n,

    // configuration
    input  logic          start,
    input  logic          idle,
    input  logic          force_code,
    input  logic          force_tap,
    input  logic [5:0]    override_code,
    input  logic [6:0]    override_tap,
    input  logic [5:0]    start_code,
    input  logic [1:0]    sweep_shift,
    input  logic [5:0]    span,
    input  logic [7:0]    bias_wait,
    input  logic [7:0]    reset_cycles,
    input  logic [15:0]   timeout_limit,
    input  logic [3:0]    cursor_select,

    // data path, through the handshake
    output logic          cmd_req,
    output logic [2:0]    cmd_op,
    output logic [1:0]    cmd_arg,
    input  logic          cmd_ack,
    input  logic [15:0]   dp_errors,
    input  logic          dp_locked,
    input  logic [9:0]    dp_ones,
    input  logic [175:0]  dp_given_one,
    input  logic [175:0]  dp_given_zero,
    input  logic          dp_activity,
    output logic          dp_enable,

    // lane controls
    output logic [29:0]   trims,
    output logic [6:0]    tap,
    output logic [7:0]    monitor_level,
    output logic [1:0]    pi_sign,
    output logic [15:0]   pi_weight,
    output logic [1:0]    sel_force,
    output logic [1:0]    sel_value,
    output logic          cal_short,
    output logic          pd,
    output logic          div_rst,

    // status
    output logic [3:0]    state_code,
    output logic          trained,
    output logic          checker_lock,
    output logic          no_eye,
    output logic [4:0]    exhausted,
    output logic [8:0]    timeouts,
    output logic [5:0]    trained_code,
    output logic [6:0]    trained_tap,
    output logic [5:0]    coarse_code,
    output logic [31:0]   trained_eye,
    output logic [15:0]   error_count,
    output logic [31:0]   cursor_value,
    output logic [3:0]    train_count
);

    localparam logic [2:0] OP_LOCK  = 3'd1;
    localparam logic [2:0] OP_CHECK = 3'd2;
    localparam logic [2:0] OP_CLEAR = 3'd3;
    localparam logic [2:0] OP_COUNT = 3'd4;
    localparam logic [2:0] OP_TRIM  = 3'd5;

    localparam int LAGS = 11;

    typedef enum logic [3:0] {
        S_IDLE   = 4'd0,
        S_BIAS   = 4'd1,
        S_DIVRST = 4'd2,
        S_CLKCHK = 4'd3,
        S_CAL    = 4'd4,
        S_COARSE = 4'd5,
        S_SWEEP  = 4'd6,
        S_WALK   = 4'd7,
        S_ALIGN  = 4'd8,
        S_WAKE   = 4'd9,
        S_DONE   = 4'd10,
        S_SLEEP  = 4'd11,
        S_FAIL   = 4'd12
    } state_t;

    typedef enum logic [2:0] {M_IDLE, M_CLEAR, M_SET, M_WAIT, M_CURSORS, M_EYE} measure_t;

    state_t   state, last_state;
    measure_t measure;
    logic [3:0] sub;
    logic       waking;

    assign state_code = state;

    // acknowledge and activity synchronisers
    logic ack_sync, activity_sync, activity_last;
    logic busy;
    logic handshake_done;

    rx_sync u_ack_sync      (.clk(clk), .rst_n(rst_n), .d(cmd_ack),     .q(ack_sync));
    rx_sync u_activity_sync (.clk(clk), .rst_n(rst_n), .d(dp_activity), .q(activity_sync));

    assign handshake_done = busy && (ack_sync == cmd_req);

    // interpolator stepper
    logic [5:0] step_target;
    logic       step_up;
    logic [5:0] code;
    logic       settled;

    rx_phase_stepper u_stepper (
        .clk(clk), .rst_n(rst_n), .target(step_target), .up(step_up),
        .code(code), .settled(settled), .pi_sign(pi_sign), .pi_weight(pi_weight)
    );

    // state timer in units of 16 cycles
    logic [3:0]  prescale;
    logic [15:0] state_time;
    logic        active_state;
    logic        timed_out;

    assign active_state = (state >= S_BIAS) && (state <= S_WAKE);
    assign timed_out    = active_state && (state == last_state) && (state_time >= timeout_limit);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_state <= S_IDLE;
            prescale   <= '0;
            state_time <= '0;
        end else begin
            last_state <= state;
            if (state != last_state) begin
                prescale   <= '0;
                state_time <= '0;
            end else begin
                prescale <= prescale + 4'd1;
                if (prescale == 4'd15 && state_time != 16'hffff) state_time <= state_time + 16'd1;
            end
        end
    end

    // cursor arithmetic
    // With A1 and A0 the ones counted given b = 1 and b = 0 over a sweep, the
    // conditional means give r_n = 1/2 dm (A1/64 - A0/63), kept as 63 A1 - 64 A0.
    // PRBS7 pulls each of them by -(sum of the other cursors) / 126, so the
    // sweep's mean level, which is that sum / 127, takes the pull out:
    // 127 r_n = 126 r_n' + 127 mean. Each sweep step offsets its threshold by a
    // pseudorandom part of a step, so the mean level is dm times the ones per
    // sample, less 320 mV and half a DAC step. Cursors and E are kept as 127 r_n
    // in units of 2.5 mV / 8064.
    logic signed [39:0] cursor      [0:LAGS-1];
    logic signed [39:0] best_cursor [0:LAGS-1];
    logic signed [39:0] eye_now, eye_total;
    logic        [6:0]  tap_now;

    function automatic logic signed [39:0] cursor_of(input logic [15:0] given_one, input logic [15:0] given_zero,
                                                     input logic [16:0] total, input logic [1:0] shift);
        logic signed [39:0] mean_level, raw;
        mean_level = 40'sd8064 * ($signed({23'd0, total}) <<< shift) - 40'sd131088384 - 40'sd512064;
        raw        = (40'sd63 * $signed({24'd0, given_one}) - 40'sd64 * $signed({24'd0, given_zero})) <<< shift;
        return 40'sd126 * raw + mean_level;
    endfunction

    logic [16:0] sweep_total;
    logic [3:0]  lag_index;

    assign sweep_total = {1'b0, dp_given_one[16 * 3 +: 16]} + {1'b0, dp_given_zero[16 * 3 +: 16]};

    // h = r1 on the 2 mV tap DAC: 2.5 / (8064 * 127 * 2) = 5242 / 2^32
    function automatic logic [6:0] tap_code(input logic signed [39:0] first_postcursor);
        logic signed [63:0] scaled;
        scaled = (64'(first_postcursor) * 64'sd5242 + 64'sd2147483648) >>> 32;
        if (scaled < 0)        return 7'd0;
        else if (scaled > 127) return 7'd127;
        else                   return scaled[6:0];
    endfunction

    always_comb begin
        eye_total = cursor[3];
        for (int lag = 0; lag < LAGS; lag++) begin
            if (lag != 3 && lag != 4) eye_total = eye_total - (cursor[lag] < 0 ? -cursor[lag] : cursor[lag]);
        end
    end

    assign cursor_value = (cursor_select < 4'(LAGS)) ? best_cursor[cursor_select][31:0] : 32'd0;

    // calibration helpers
    logic [2:0]         cal_index;
    logic               cal_first;
    logic               cal_down;
    logic signed [10:0] cal_diff, cal_previous;
    logic signed [5:0]  trim [0:4];
    logic signed [10:0] half_count;
    logic               trim_at_end;

    // The trim pins carry a 5-bit magnitude and a sign, so the trim stops at
    // 31 steps either way.
    assign half_count  = (cal_index == 3'd4) ? 11'sd64 : 11'sd256;
    assign cal_diff    = $signed({1'b0, dp_ones}) - half_count;
    assign trim_at_end = cal_down ? (trim[cal_index] == -6'sd31) : (trim[cal_index] == 6'sd31);

    function automatic logic [10:0] magnitude(input logic signed [10:0] value);
        return value < 0 ? 11'(-value) : 11'(value);
    endfunction

    // search registers
    logic [3:0]         coarse_step;
    logic [3:0]         tap_step;
    logic signed [6:0]  offset;
    logic signed [6:0]  best_offset;
    logic signed [39:0] best_eye;
    logic [6:0]         best_tap;
    logic               best_valid;
    logic signed [9:0]  threshold;
    logic signed [9:0]  threshold_next;
    logic [7:0]         dither;
    logic [7:0]         dither_mask;
    logic [6:0]         sweep_count;
    logic signed [31:0] eye_history [0:8];
    logic signed [39:0] fit_sum, fit_slope, fit_square;
    logic signed [39:0] next_sum, next_slope, next_square, fit_curve, fit_peak, best_peak;
    logic signed [39:0] eye_new, eye_old;
    logic               fit_ok, fit_found, fit_enough;
    logic [1:0]         fit_stage;
    logic signed [6:0]  fit_offset;
    logic signed [6:0]  raw_offset;
    logic               measure_start;
    logic               measure_done;
    logic [6:0]         tap_value;
    logic [5:0]         kept_code;
    logic [7:0]         counter;

    assign threshold_next = threshold + (10'sd1 <<< sweep_shift);
    assign dither_mask    = 8'((1 << sweep_shift) - 1);

    // Fit a parabola to E over the last nine codes, x = -4 to 4, from running
    // sums of E, x E and x^2 E that slide by one code per measurement. The
    // vertex lies within half a code of the middle when 77 |slope| <= 5 |curve|,
    // with curve = 3 sum(x^2 E) - 20 sum(E), and the fit's value there, scaled
    // by 8316, is 924 sum(E) - 180 curve. A fit rides over the noise of single
    // measurements far better than the largest E alone. E is taken in units of
    // 256 of its register's.
    assign eye_new     = 40'(eye_now >>> 8);
    assign eye_old     = 40'(eye_history[0]);
    assign next_sum    = fit_sum - eye_old + eye_new;
    assign next_slope  = fit_slope - fit_sum + 40'sd5 * eye_old + 40'sd4 * eye_new;
    assign next_square = fit_square - 40'sd2 * fit_slope + fit_sum - 40'sd25 * eye_old + 40'sd16 * eye_new;
    assign fit_peak    = 40'sd924 * fit_sum - 40'sd180 * fit_curve;
    assign fit_ok      = fit_enough && fit_curve < 0
                      && 40'sd77 * (fit_slope < 0 ? -fit_slope : fit_slope) <= 40'sd5 * (-fit_curve);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_IDLE;
            sub          <= '0;
            waking       <= 1'b0;
            measure      <= M_IDLE;
            measure_start <= 1'b0;
            measure_done <= 1'b0;
            busy         <= 1'b0;
            cmd_req      <= 1'b0;
            cmd_op       <= '0;
            cmd_arg      <= '0;
            dp_enable    <= 1'b0;
            pd           <= 1'b1;
            div_rst      <= 1'b1;
            cal_short    <= 1'b0;
            sel_force    <= '0;
            sel_value    <= '0;
            monitor_level <= '0;
            tap_value    <= '0;
            step_target  <= '0;
            step_up      <= 1'b1;
            activity_last <= 1'b0;
            trained      <= 1'b0;
            checker_lock <= 1'b0;
            no_eye       <= 1'b0;
            exhausted    <= '0;
            timeouts     <= '0;
            trained_code <= '0;
            trained_tap  <= '0;
            coarse_code  <= '0;
            trained_eye  <= '0;
            error_count  <= '0;
            train_count  <= '0;
            cal_index    <= '0;
            cal_first    <= 1'b0;
            cal_down     <= 1'b0;
            cal_previous <= '0;
            coarse_step  <= '0;
            tap_step     <= '0;
            offset       <= '0;
            best_offset  <= '0;
            best_eye     <= '0;
            best_tap     <= '0;
            best_valid   <= 1'b0;
            threshold    <= '0;
            dither       <= 8'h5a;
            best_peak    <= '0;
            fit_found    <= 1'b0;
            raw_offset   <= '0;
            for (int k = 0; k < 9; k++) eye_history[k] <= '0;
            fit_sum      <= '0;
            fit_slope    <= '0;
            fit_square   <= '0;
            fit_curve    <= '0;
            fit_stage    <= '0;
            fit_offset   <= '0;
            fit_enough   <= 1'b0;
            eye_now      <= '0;
            tap_now      <= '0;
            sweep_count  <= '0;
            kept_code    <= '0;
            lag_index    <= '0;
            counter      <= '0;
            for (int i = 0; i < 5; i++) trim[i] <= '0;
            for (int lag = 0; lag < LAGS; lag++) begin
                cursor[lag]      <= '0;
                best_cursor[lag] <= '0;
            end
        end else begin
            activity_last <= activity_sync;
            measure_start <= 1'b0;
            measure_done  <= 1'b0;
            if (handshake_done) busy <= 1'b0;

            // cursor measurement at the present code
            case (measure)
                M_IDLE: if (measure_start) begin
                    cmd_op  <= OP_CLEAR;
                    cmd_req <= ~cmd_req;
                    busy    <= 1'b1;
                    measure <= M_CLEAR;
                end

                M_CLEAR: if (handshake_done) begin
                    threshold <= -10'sd128;
                    lag_index <= '0;
                    measure   <= M_SET;
                end

                M_SET: begin
                    monitor_level <= threshold[7:0] + (dither & dither_mask);
                    dither  <= {dither[6:0], dither[7] ^ dither[5] ^ dither[4] ^ dither[3]};
                    cmd_op  <= OP_COUNT;
                    cmd_req <= ~cmd_req;
                    busy    <= 1'b1;
                    measure <= M_WAIT;
                end

                M_WAIT: if (handshake_done) begin
                    if (threshold_next > 10'sd127) begin
                        measure <= M_CURSORS;
                    end else begin
                        threshold <= threshold_next;
                        measure   <= M_SET;
                    end
                end

                // one lag per cycle, through one arithmetic unit
                M_CURSORS: begin
                    cursor[lag_index] <= cursor_of(dp_given_one[16 * lag_index +: 16],
                                                   dp_given_zero[16 * lag_index +: 16], sweep_total, sweep_shift);
                    monitor_level <= '0;
                    lag_index <= lag_index + 4'd1;
                    if (lag_index == 4'(LAGS - 1)) measure <= M_EYE;
                end

                default: begin
                    eye_now      <= eye_total;
                    tap_now      <= tap_code(cursor[4]);
                    measure_done <= 1'b1;
                    measure      <= M_IDLE;
                end
            endcase

            // parabola fit, two cycles behind each measurement
            if (fit_stage == 2'd1) begin
                fit_curve <= 40'sd3 * fit_square - 40'sd20 * fit_sum;
                fit_stage <= 2'd2;
            end else if (fit_stage == 2'd2) begin
                if (fit_ok && (!fit_found || fit_peak > best_peak)) begin
                    fit_found   <= 1'b1;
                    best_peak   <= fit_peak;
                    best_offset <= fit_offset;
                end
                fit_stage <= 2'd0;
            end

            case (state)
                S_IDLE, S_FAIL, S_DONE, S_SLEEP: begin
                    if (state == S_IDLE) begin
                        pd        <= 1'b1;
                        div_rst   <= 1'b1;
                        dp_enable <= 1'b0;
                    end
                    if (force_code) begin
                        step_target <= override_code;
                        step_up     <= 1'b1;
                    end

                    // keep the checker's count while the lane runs
                    if (state == S_DONE) begin
                        if (sub == 4'd0) begin
                            cmd_op  <= OP_CHECK;
                            cmd_req <= ~cmd_req;
                            busy    <= 1'b1;
                            sub     <= 4'd1;
                        end else if (handshake_done) begin
                            error_count  <= (error_count + dp_errors < error_count) ? 16'hffff
                                                                                    : error_count + dp_errors;
                            checker_lock <= dp_locked;
                            sub          <= 4'd0;
                        end
                    end

                    if (start) begin
                        waking   <= 1'b0;
                        trained  <= 1'b0;
                        timeouts <= '0;
                        state    <= S_BIAS;
                        sub     <= '0;
                        counter <= '0;
                    end else if (idle && state == S_DONE) begin
                        pd        <= 1'b1;
                        dp_enable <= 1'b0;
                        state     <= S_SLEEP;
                        sub       <= '0;
                    end else if (!idle && state == S_SLEEP) begin
                        waking  <= 1'b1;
                        state   <= S_BIAS;
                        sub     <= '0;
                        counter <= '0;
                    end
                end

                S_BIAS: begin
                    pd           <= 1'b0;
                    div_rst      <= 1'b0;
                    dp_enable    <= 1'b0;
                    cal_short    <= 1'b0;
                    sel_force    <= '0;
                    checker_lock <= 1'b0;
                    measure      <= M_IDLE;
                    counter      <= counter + 8'd1;
                    if (counter >= bias_wait) begin
                        counter <= '0;
                        state   <= S_DIVRST;
                    end
                end

                S_DIVRST: begin
                    div_rst   <= 1'b1;
                    dp_enable <= 1'b0;
                    cmd_req   <= 1'b0;
                    busy      <= 1'b0;
                    counter   <= counter + 8'd1;
                    if (counter >= reset_cycles) begin
                        counter   <= '0;
                        div_rst   <= 1'b0;
                        dp_enable <= 1'b1;
                        state     <= S_CLKCHK;
                    end
                end

                S_CLKCHK: begin
                    if (activity_sync && !activity_last) counter <= counter + 8'd1;
                    if (counter >= 8'd2) begin
                        counter <= '0;
                        sub     <= '0;
                        if (waking) begin
                            state <= S_ALIGN;
                        end else begin
                            cal_index <= '0;
                            exhausted <= '0;
                            no_eye    <= 1'b0;
                            state     <= S_CAL;
                        end
                    end
                end

                // offset trim, one sampler at a time with the input shorted
                S_CAL: case (sub)
                    4'd0: begin
                        cal_short       <= 1'b1;
                        tap_value       <= '0;
                        monitor_level   <= '0;
                        sel_force       <= (cal_index < 3'd2) ? 2'b01 : (cal_index < 3'd4) ? 2'b10 : 2'b00;
                        sel_value       <= cal_index[0] ? 2'b00 : 2'b11;
                        trim[cal_index] <= '0;
                        cal_first       <= 1'b1;
                        sub             <= 4'd1;
                    end
                    4'd1: begin
                        cmd_op  <= OP_TRIM;
                        cmd_arg <= (cal_index < 3'd2) ? 2'd0 : (cal_index < 3'd4) ? 2'd1 : 2'd2;
                        cmd_req <= ~cmd_req;
                        busy    <= 1'b1;
                        sub     <= 4'd2;
                    end
                    4'd2: if (handshake_done) begin
                        cal_previous <= cal_diff;
                        if (cal_first) begin
                            cal_first <= 1'b0;
                            cal_down  <= cal_diff > 0;
                            if (cal_diff == 0) begin
                                sub <= 4'd3;
                            end else if (cal_diff > 0 ? trim[cal_index] == -6'sd31 : trim[cal_index] == 6'sd31) begin
                                exhausted[cal_index] <= 1'b1;
                                sub                  <= 4'd3;
                            end else begin
                                trim[cal_index] <= trim[cal_index] + (cal_diff > 0 ? -6'sd1 : 6'sd1);
                                sub             <= 4'd1;
                            end
                        end else if (cal_diff == 0 || (cal_diff > 0) != cal_down) begin
                            // crossed: keep whichever of the last two codes lies nearer 50%
                            if (magnitude(cal_diff) > magnitude(cal_previous))
                                trim[cal_index] <= trim[cal_index] - (cal_down ? -6'sd1 : 6'sd1);
                            sub <= 4'd3;
                        end else if (trim_at_end) begin
                            exhausted[cal_index] <= 1'b1;
                            sub                  <= 4'd3;
                        end else begin
                            trim[cal_index] <= trim[cal_index] + (cal_down ? -6'sd1 : 6'sd1);
                            sub             <= 4'd1;
                        end
                    end
                    default: begin
                        if (cal_index == 3'd4) begin
                            cal_short <= 1'b0;
                            sel_force <= '0;
                            state     <= S_COARSE;
                        end else begin
                            cal_index <= cal_index + 3'd1;
                        end
                        sub <= '0;
                    end
                endcase

                // every fourth code, h in 16 mV steps, until 1024 bits are clean
                S_COARSE: case (sub)
                    4'd0: begin
                        train_count <= (train_count == 4'hf) ? train_count : train_count + 4'd1;
                        coarse_step <= '0;
                        step_target <= start_code;
                        step_up     <= 1'b1;
                        sub         <= 4'd1;
                    end
                    4'd1: sub <= 4'd2;
                    4'd2: if (settled) begin
                        tap_step <= '0;
                        sub      <= 4'd3;
                    end
                    4'd3: begin
                        tap_value <= {tap_step, 3'd0};
                        cmd_op    <= OP_LOCK;
                        cmd_req   <= ~cmd_req;
                        busy      <= 1'b1;
                        sub       <= 4'd4;
                    end
                    default: if (handshake_done) begin
                        if (dp_locked) begin
                            coarse_code <= code;
                            state       <= S_SWEEP;
                            sub         <= '0;
                        end else if (tap_step != 4'd15) begin
                            tap_step <= tap_step + 4'd1;
                            sub      <= 4'd3;
                        end else if (coarse_step == 4'd15) begin
                            no_eye <= 1'b1;
                            state  <= S_FAIL;
                            sub    <= '0;
                        end else begin
                            coarse_step <= coarse_step + 4'd1;
                            step_target <= code + 6'd4;
                            sub         <= 4'd1;
                        end
                    end
                endcase

                // c - span to c + span - 1 with the reference held
                S_SWEEP: case (sub)
                    4'd0: begin
                        best_valid  <= 1'b0;
                        fit_found   <= 1'b0;
                        sweep_count <= '0;
                        fit_sum     <= '0;
                        fit_slope   <= '0;
                        fit_square  <= '0;
                        for (int k = 0; k < 9; k++) eye_history[k] <= '0;
                        offset      <= -$signed({1'b0, span});
                        step_target <= coarse_code - span;
                        step_up     <= 1'b0;
                        sub         <= 4'd1;
                    end
                    4'd1: sub <= 4'd2;
                    4'd2: if (settled) begin
                        measure_start <= 1'b1;
                        sub           <= 4'd3;
                    end
                    default: if (measure_done) begin
                        if (!best_valid || eye_now > best_eye) begin
                            best_valid <= 1'b1;
                            best_eye   <= eye_now;
                            raw_offset <= offset;
                        end
                        fit_stage   <= 2'd1;
                        fit_offset  <= offset - 7'sd4;
                        fit_enough  <= sweep_count >= 7'd8;
                        sweep_count <= sweep_count + 7'd1;
                        fit_sum     <= next_sum;
                        fit_slope   <= next_slope;
                        fit_square  <= next_square;
                        for (int k = 0; k < 8; k++) eye_history[k] <= eye_history[k + 1];
                        eye_history[8] <= eye_new[31:0];
                        if (offset == $signed({1'b0, span}) - 7'sd1) begin
                            state <= S_WALK;
                            sub   <= '0;
                        end else begin
                            offset      <= offset + 7'sd1;
                            step_target <= code + 6'd1;
                            step_up     <= 1'b1;
                            sub         <= 4'd1;
                        end
                    end
                endcase

                // back to the best code one step at a time, then its h and cursors
                S_WALK: case (sub)
                    4'd0: if (fit_stage == 2'd0) begin
                        if (!fit_found) best_offset <= raw_offset;
                        sub <= 4'd1;
                    end
                    4'd1: begin
                        step_target <= coarse_code + 6'(best_offset);
                        step_up     <= 1'b0;
                        sub         <= 4'd2;
                    end
                    4'd2: sub <= 4'd3;
                    4'd3: if (settled) begin
                        measure_start <= 1'b1;
                        sub           <= 4'd4;
                    end
                    default: if (measure_done) begin
                        best_eye  <= eye_now;
                        best_tap  <= tap_now;
                        tap_value <= tap_now;
                        for (int lag = 0; lag < LAGS; lag++) best_cursor[lag] <= cursor[lag];
                        state <= S_ALIGN;
                        sub   <= '0;
                    end
                endcase

                S_ALIGN: case (sub)
                    4'd0: begin
                        cmd_op  <= OP_LOCK;
                        cmd_req <= ~cmd_req;
                        busy    <= 1'b1;
                        sub     <= 4'd1;
                    end
                    default: if (handshake_done) begin
                        sub <= '0;
                        if (dp_locked) begin
                            checker_lock <= 1'b1;
                            error_count  <= '0;
                            if (waking) begin
                                kept_code <= code;
                                state     <= S_WAKE;
                            end else begin
                                trained      <= 1'b1;
                                trained_code <= code;
                                trained_tap  <= tap_value;
                                trained_eye  <= best_eye[31:0];
                                state        <= S_DONE;
                            end
                        end
                    end
                endcase

                // two codes either side of the kept one, turning back once E falls
                S_WAKE: case (sub)
                    4'd0: begin
                        offset        <= '0;
                        step_up       <= 1'b1;
                        measure_start <= 1'b1;
                        sub           <= 4'd1;
                    end
                    4'd1: if (measure_done) begin
                        best_eye    <= eye_now;
                        best_tap    <= tap_now;
                        best_offset <= '0;
                        for (int lag = 0; lag < LAGS; lag++) best_cursor[lag] <= cursor[lag];
                        sub         <= 4'd2;
                    end
                    4'd2: begin
                        if (step_up ? offset == 7'sd2 : offset == -7'sd2) begin
                            sub <= 4'd5;
                        end else begin
                            offset      <= step_up ? offset + 7'sd1 : offset - 7'sd1;
                            step_target <= step_up ? code + 6'd1 : code - 6'd1;
                            sub         <= 4'd3;
                        end
                    end
                    4'd3: sub <= 4'd4;
                    4'd4: if (settled) begin
                        measure_start <= 1'b1;
                        sub           <= 4'd6;
                    end
                    4'd6: if (measure_done) begin
                        if (eye_now > best_eye) begin
                            best_eye    <= eye_now;
                            best_tap    <= tap_now;
                            best_offset <= offset;
                            for (int lag = 0; lag < LAGS; lag++) best_cursor[lag] <= cursor[lag];
                            sub <= 4'd2;
                        end else begin
                            sub <= 4'd5;
                        end
                    end
                    4'd5: begin
                        if (step_up && best_offset == 0) begin
                            step_up     <= 1'b0;
                            offset      <= '0;
                            step_target <= kept_code;
                            sub         <= 4'd7;
                        end else begin
                            step_up     <= best_offset > offset;
                            step_target <= kept_code + 6'(best_offset);
                            sub         <= 4'd8;
                        end
                    end
                    4'd7: sub <= 4'd9;
                    4'd9: if (settled) sub <= 4'd2;
                    4'd8: sub <= 4'd10;
                    default: if (settled) begin
                        tap_value    <= best_tap;
                        trained      <= 1'b1;
                        trained_code <= code;
                        trained_tap  <= best_tap;
                        trained_eye  <= best_eye[31:0];
                        state        <= S_DONE;
                        sub          <= '0;
                    end
                endcase

                default: state <= S_FAIL;
            endcase

            // time-out of the present state
            if (timed_out) begin
                timeouts[state - 4'd1] <= 1'b1;
                measure <= M_IDLE;
                state   <= S_FAIL;
                sub     <= '0;
            end
        end
    end

    // tap and trim outputs
    assign tap = (force_tap && (state == S_DONE || state == S_IDLE || state == S_FAIL)) ? override_tap : tap_value;

    always_comb begin
        for (int i = 0; i < 5; i++) trims[6 * i +: 6] = trim[i];
    end

endmodule
