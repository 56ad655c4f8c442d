// Word capture, PRBS7 checker and cursor counters

module rx_datapath (
    input  logic          rx_clk,
    input  logic          enable,          // from REFCLK, low clears the domain at once
    input  logic [63:0]   rx_data,
    input  logic [7:0]    rx_mon,

    // command handshake from REFCLK
    input  logic          cmd_req,
    input  logic [2:0]    cmd_op,
    input  logic [1:0]    cmd_arg,
    output logic          cmd_ack,

    // results, stable while cmd_ack equals cmd_req
    output logic [15:0]   errors,
    output logic          locked,
    output logic [1:0]    rotation,
    output logic [9:0]    ones,
    output logic [175:0]  ones_given_one,  // 11 lags of 16 bits, lag -3 first
    output logic [175:0]  ones_given_zero,

    output logic          activity,
    output logic [127:0]  rx_word,
    output logic          rx_word_clk
);

    localparam logic [2:0] OP_LOCK  = 3'd1;
    localparam logic [2:0] OP_CHECK = 3'd2;
    localparam logic [2:0] OP_CLEAR = 3'd3;
    localparam logic [2:0] OP_COUNT = 3'd4;
    localparam logic [2:0] OP_TRIM  = 3'd5;

    localparam int CHECK_WORDS   = 16;
    localparam int SKIP_WORDS    = 2;
    localparam int MONITOR_COUNT = 127;
    localparam int LAGS          = 11;

    // reset synchroniser
    logic [1:0] reset_pipe;
    logic       rst_n;

    always_ff @(posedge rx_clk or negedge enable) begin
        if (!enable) reset_pipe <= 2'b00;
        else         reset_pipe <= {reset_pipe[0], 1'b1};
    end
    assign rst_n = reset_pipe[1];

    // command request
    logic req_sync, req_seen;

    rx_sync u_req_sync (.clk(rx_clk), .rst_n(rst_n), .d(cmd_req), .q(req_sync));

    // capture
    logic [63:0] captured;
    logic [7:0]  captured_mon;

    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) begin
            captured     <= '0;
            captured_mon <= '0;
        end else begin
            captured     <= rx_data;
            captured_mon <= rx_mon;
        end
    end

    // Put each stream's lines back in time order. rx_data[8l + j] holds the even
    // stream's sample on demux line l, bit j, and rx_data[32 + 8l + j] the odd
    // sample taken one UI before it, so each pair puts the odd sample first. The
    // dividers start in any of four states; state k shifts every divided clock
    // alike by k periods of the sampler clock, which moves the word boundary in
    // the data and keeps this order, so the lane delivers rotation 0 at every
    // start. The lock still compares four rotations of the lines, where a
    // rotation by r moves each 8-bit group of the ordered word left by 2r bits.
    logic [63:0] natural;
    logic [63:0] ordered [0:3];
    logic [63:0] word;

    for (genvar q = 0; q < 32; q++) begin : g_pair
        assign natural[2 * q]     = captured[32 + 8 * (q % 4) + q / 4];
        assign natural[2 * q + 1] = captured[8 * (q % 4) + q / 4];
    end

    assign ordered[0] = natural;
    for (genvar r = 1; r < 4; r++) begin : g_rotation
        localparam logic [63:0] LOW = {8{8'((1 << (2 * r)) - 1)}};
        assign ordered[r] = ((natural << (2 * r)) & ~LOW) | ((natural >> (8 - 2 * r)) & LOW);
    end

    assign word = ordered[rotation];

    // running reference
    logic [6:0]  reference_state;
    logic [63:0] reference;
    logic [6:0]  reference_next;

    rx_prbs7 u_reference (.state(reference_state), .word(reference), .next_state(reference_next));

    // lock candidates, one per line rotation
    logic [6:0]  candidate_state [0:3];
    logic [63:0] candidate_word  [0:3];
    logic [6:0]  candidate_next  [0:3];
    logic [15:0] candidate_errors [0:3];
    logic [15:0] candidate_total  [0:3];

    for (genvar r = 0; r < 4; r++) begin : g_candidate
        rx_prbs7 u_candidate (.state(candidate_state[r]), .word(candidate_word[r]),
                              .next_state(candidate_next[r]));
    end

    function automatic logic [15:0] saturate_add(input logic [15:0] a, input logic [6:0] b);
        logic [16:0] sum;
        sum = {1'b0, a} + 17'(b);
        return sum[16] ? 16'hffff : sum[15:0];
    endfunction

    logic [1:0] best_rotation;

    for (genvar r = 0; r < 4; r++) begin : g_total
        assign candidate_total[r] = saturate_add(candidate_errors[r], 7'($countones(candidate_word[r] ^ ordered[r])));
    end

    always_comb begin
        best_rotation = 2'd0;
        for (int r = 3; r >= 0; r--) begin
            if (candidate_total[r] <= candidate_total[best_rotation]) best_rotation = 2'(r);
        end
    end

    // monitor pipeline: the lags reach three bits into the next word
    logic [63:0] reference_previous, reference_older;
    logic [7:0]  monitor_previous;
    logic [73:0] window_bits;

    assign window_bits = {reference[2:0], reference_previous, reference_older[63:57]};

    logic [7:0] given_one  [0:LAGS-1];
    logic [7:0] given_zero [0:LAGS-1];
    logic [7:0] monitor_valid;

    // Monitor j is the even sample on demux line 3, bit j: the monitor samples on
    // the even stream's clock and its retimer takes the sample that line 3 carries.
    // Its time position is 8j + 7 at rotation 0 and moves with the lines.
    logic [2:0] monitor_slot;

    assign monitor_slot = 3'(2 * rotation + 7);

    for (genvar lag = 0; lag < LAGS; lag++) begin : g_lag
        for (genvar j = 0; j < 8; j++) begin : g_monitor
            logic reference_bit;
            assign reference_bit      = window_bits[8 * j + 10 - lag + monitor_slot];
            assign given_one[lag][j]  = monitor_valid[j] & monitor_previous[j] & reference_bit;
            assign given_zero[lag][j] = monitor_valid[j] & monitor_previous[j] & ~reference_bit;
        end
    end

    // operation sequencing
    typedef enum logic [1:0] {IDLE, SKIP, RUN} phase_t;

    phase_t      phase;
    logic [2:0]  op;
    logic [1:0]  arg;
    logic [7:0]  count;
    logic        loaded;
    logic [15:0] accumulator_one  [0:LAGS-1];
    logic [15:0] accumulator_zero [0:LAGS-1];

    logic [7:0] remaining;

    assign remaining = 8'(MONITOR_COUNT) - count;

    for (genvar j = 0; j < 8; j++) begin : g_valid
        assign monitor_valid[j] = (phase == RUN) && (op == OP_COUNT) && (8'(j) < remaining);
    end

    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) begin
            req_seen           <= 1'b0;
            cmd_ack            <= 1'b0;
            phase              <= IDLE;
            op                 <= '0;
            arg                <= '0;
            count              <= '0;
            loaded             <= 1'b0;
            errors             <= '0;
            locked             <= 1'b0;
            rotation           <= '0;
            ones               <= '0;
            reference_state    <= 7'h7f;
            reference_previous <= '0;
            reference_older    <= '0;
            monitor_previous   <= '0;
            for (int r = 0; r < 4; r++) begin
                candidate_state[r]  <= 7'h7f;
                candidate_errors[r] <= '0;
            end
            for (int lag = 0; lag < LAGS; lag++) begin
                accumulator_one[lag]  <= '0;
                accumulator_zero[lag] <= '0;
            end
        end else begin
            // advance the reference one word each cycle
            reference_state    <= reference_next;
            reference_previous <= reference;
            reference_older    <= reference_previous;
            monitor_previous   <= captured_mon;

            case (phase)
                IDLE: begin
                    if (req_sync != req_seen) begin
                        req_seen <= req_sync;
                        op       <= cmd_op;
                        arg      <= cmd_arg;
                        count    <= '0;
                        phase    <= SKIP;
                    end
                end

                SKIP: begin
                    count <= count + 8'd1;
                    if (op == OP_CLEAR) begin
                        for (int lag = 0; lag < LAGS; lag++) begin
                            accumulator_one[lag]  <= '0;
                            accumulator_zero[lag] <= '0;
                        end
                        phase   <= IDLE;
                        cmd_ack <= req_seen;
                    end else if (op == OP_CHECK || count == 8'(SKIP_WORDS - 1)) begin
                        count <= '0;
                        ones  <= '0;
                        loaded <= 1'b0;
                        if (op == OP_CHECK) errors <= '0;
                        phase <= RUN;
                    end
                end

                RUN: begin
                    count <= count + 8'd1;
                    case (op)
                        OP_LOCK: begin
                            // load every candidate from the data, then check 16 words
                            if (!loaded) begin
                                loaded <= 1'b1;
                                count  <= '0;
                                for (int r = 0; r < 4; r++) begin
                                    candidate_state[r]  <= {ordered[r][57], ordered[r][58], ordered[r][59],
                                                            ordered[r][60], ordered[r][61], ordered[r][62],
                                                            ordered[r][63]};
                                    candidate_errors[r] <= '0;
                                end
                            end else begin
                                for (int r = 0; r < 4; r++) begin
                                    candidate_state[r]  <= candidate_next[r];
                                    candidate_errors[r] <= candidate_total[r];
                                end
                                if (count == 8'(CHECK_WORDS - 1)) begin
                                    rotation        <= best_rotation;
                                    reference_state <= candidate_next[best_rotation];
                                    errors          <= candidate_total[best_rotation];
                                    locked          <= candidate_total[best_rotation] == '0;
                                    phase           <= IDLE;
                                    cmd_ack         <= req_seen;
                                end
                            end
                        end

                        OP_CHECK: begin
                            errors <= saturate_add(errors, 7'($countones(word ^ reference)));
                            if (count == 8'(CHECK_WORDS - 1)) begin
                                locked  <= saturate_add(errors, 7'($countones(word ^ reference))) == '0;
                                phase   <= IDLE;
                                cmd_ack <= req_seen;
                            end
                        end

                        OP_COUNT: begin
                            for (int lag = 0; lag < LAGS; lag++) begin
                                accumulator_one[lag]  <= accumulator_one[lag] + 16'($countones(given_one[lag]));
                                accumulator_zero[lag] <= accumulator_zero[lag] + 16'($countones(given_zero[lag]));
                            end
                            count <= count + 8'd8;
                            if (count + 8'd8 >= 8'(MONITOR_COUNT)) begin
                                phase   <= IDLE;
                                cmd_ack <= req_seen;
                            end
                        end

                        default: begin
                            // trim window: even stream, odd stream or monitor
                            case (arg)
                                2'd0:    ones <= ones + 10'($countones(captured[31:0]));
                                2'd1:    ones <= ones + 10'($countones(captured[63:32]));
                                default: ones <= ones + 10'($countones(captured_mon));
                            endcase
                            if (count == 8'(CHECK_WORDS - 1)) begin
                                phase   <= IDLE;
                                cmd_ack <= req_seen;
                            end
                        end
                    endcase
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // result buses
    for (genvar lag = 0; lag < LAGS; lag++) begin : g_result
        assign ones_given_one[16 * lag +: 16]  = accumulator_one[lag];
        assign ones_given_zero[16 * lag +: 16] = accumulator_zero[lag];
    end

    // activity divider, slow enough for REFCLK to see every level
    logic [2:0] activity_count;

    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) activity_count <= '0;
        else        activity_count <= activity_count + 3'd1;
    end
    assign activity = activity_count[2];

    // 128-bit word at rx_clk / 2, older half low
    logic [63:0] word_previous;

    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) begin
            word_previous <= '0;
            rx_word       <= '0;
            rx_word_clk   <= 1'b0;
        end else begin
            word_previous <= word;
            rx_word_clk   <= ~rx_word_clk;
            if (!rx_word_clk) rx_word <= {word, word_previous};
        end
    end

endmodule
