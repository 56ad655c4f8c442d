// Receive lane logic

module rx_logic (
    input  logic          refclk,
    input  logic          rst_n,

    // register bus on REFCLK
    input  logic [4:0]    reg_address,
    input  logic [31:0]   reg_write_data,
    input  logic          reg_write,
    input  logic          reg_read,
    output logic [31:0]   reg_read_data,

    // from the lane
    input  logic          rx_clk,
    input  logic [63:0]   rx_data,
    input  logic [7:0]    rx_mon,

    // to the lane, all on REFCLK
    output logic [29:0]   ofs,          // sampler i in bits 6i+5:6i, magnitude and a sign that lowers the threshold
    output logic [6:0]    tap_even,
    output logic [6:0]    tap_odd,
    output logic [7:0]    mon_th,       // magnitude and a sign that lowers the threshold
    output logic [1:0]    pi_sign,      // high selects the positive I and Q pairs
    output logic [15:0]   pi_weight,
    output logic [1:0]    sel_force,
    output logic [1:0]    sel_value,
    output logic          cal_short,
    output logic          pd,
    output logic          div_rst,
    output logic          rate,

    // word out at rx_clk / 2
    output logic [127:0]  rx_word,
    output logic          rx_word_clk
);

    logic        start, idle, force_code, force_tap;
    logic [5:0]  override_code, start_code, span;
    logic [6:0]  override_tap, tap;
    logic [1:0]  sweep_shift;
    logic [7:0]  bias_wait, reset_cycles;
    logic [15:0] timeout_limit;
    logic [3:0]  cursor_select;

    logic [3:0]  state_code, train_count;
    logic        trained, checker_lock, no_eye;
    logic [4:0]  exhausted;
    logic [8:0]  timeouts;
    logic [5:0]  trained_code, coarse_code;
    logic [6:0]  trained_tap;
    logic [31:0] trained_eye, cursor_value;
    logic [15:0] error_count;
    logic [29:0] trims;
    logic [7:0]  monitor_level;

    logic         cmd_req, cmd_ack, dp_enable;
    logic [2:0]   cmd_op;
    logic [1:0]   cmd_arg;
    logic [15:0]  dp_errors;
    logic         dp_locked, dp_activity;
    logic [1:0]   dp_rotation;
    logic [9:0]   dp_ones;
    logic [175:0] dp_given_one, dp_given_zero;

    // reset release on REFCLK
    logic [1:0] reset_pipe;
    logic       refclk_rst_n;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end
    assign refclk_rst_n = reset_pipe[1];

    rx_registers u_registers (
        .clk(refclk), .rst_n(refclk_rst_n),
        .address(reg_address), .write_data(reg_write_data), .write(reg_write), .read(reg_read),
        .read_data(reg_read_data),
        .start(start), .idle(idle), .rate(rate), .force_code(force_code), .force_tap(force_tap),
        .override_code(override_code), .override_tap(override_tap), .start_code(start_code),
        .sweep_shift(sweep_shift), .span(span), .bias_wait(bias_wait), .reset_cycles(reset_cycles),
        .timeout_limit(timeout_limit), .cursor_select(cursor_select),
        .state_code(state_code), .trained(trained), .checker_lock(checker_lock), .no_eye(no_eye),
        .exhausted(exhausted), .timeouts(timeouts), .trained_code(trained_code),
        .trained_tap(trained_tap), .coarse_code(coarse_code), .trained_eye(trained_eye),
        .error_count(error_count), .cursor_value(cursor_value), .train_count(train_count), .trims(trims)
    );

    rx_sequencer u_sequencer (
        .clk(refclk), .rst_n(refclk_rst_n),
        .start(start), .idle(idle), .force_code(force_code), .force_tap(force_tap),
        .override_code(override_code), .override_tap(override_tap), .start_code(start_code),
        .sweep_shift(sweep_shift), .span(span), .bias_wait(bias_wait), .reset_cycles(reset_cycles),
        .timeout_limit(timeout_limit), .cursor_select(cursor_select),
        .cmd_req(cmd_req), .cmd_op(cmd_op), .cmd_arg(cmd_arg), .cmd_ack(cmd_ack),
        .dp_errors(dp_errors), .dp_locked(dp_locked), .dp_ones(dp_ones),
        .dp_given_one(dp_given_one), .dp_given_zero(dp_given_zero), .dp_activity(dp_activity),
        .dp_enable(dp_enable),
        .trims(trims), .tap(tap), .monitor_level(monitor_level), .pi_sign(pi_sign), .pi_weight(pi_weight),
        .sel_force(sel_force), .sel_value(sel_value), .cal_short(cal_short), .pd(pd), .div_rst(div_rst),
        .state_code(state_code), .trained(trained), .checker_lock(checker_lock), .no_eye(no_eye),
        .exhausted(exhausted), .timeouts(timeouts), .trained_code(trained_code),
        .trained_tap(trained_tap), .coarse_code(coarse_code), .trained_eye(trained_eye),
        .error_count(error_count), .cursor_value(cursor_value), .train_count(train_count)
    );

    assign tap_even = tap;
    assign tap_odd  = tap;

    // sign-magnitude trim and monitor pins
    // A trim of the logic adds to the input, so a positive one lowers the
    // threshold. The monitor level is the threshold itself. The sweep's lowest
    // level, -128, goes out as -127 because the magnitude ends at 127 steps,
    // which changes the count only for an input within a step of that end.
    function automatic logic [5:0] trim_pins(input logic signed [5:0] trim);
        return {trim > 0, 5'(trim < 0 ? -trim : trim)};
    endfunction

    function automatic logic [7:0] monitor_pins(input logic signed [7:0] level);
        if (level == -8'sd128) return 8'hff;
        return {level < 0, 7'(level < 0 ? -level : level)};
    endfunction

    always_comb begin
        for (int i = 0; i < 5; i++) ofs[6 * i +: 6] = trim_pins(trims[6 * i +: 6]);
    end

    assign mon_th = monitor_pins(monitor_level);

    rx_datapath u_datapath (
        .rx_clk(rx_clk), .enable(dp_enable), .rx_data(rx_data), .rx_mon(rx_mon),
        .cmd_req(cmd_req), .cmd_op(cmd_op), .cmd_arg(cmd_arg), .cmd_ack(cmd_ack),
        .errors(dp_errors), .locked(dp_locked), .rotation(dp_rotation), .ones(dp_ones),
        .ones_given_one(dp_given_one), .ones_given_zero(dp_given_zero),
        .activity(dp_activity), .rx_word(rx_word), .rx_word_clk(rx_word_clk)
    );

endmodule
