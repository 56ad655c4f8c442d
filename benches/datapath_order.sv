// Word order of rx_datapath, read from the RTL by the lane bench
//
// For every line rotation it prints the time position in the ordered word that each
// rx_data bit takes, and the word position that each rx_mon bit is counted against at
// lag 0, then "done". benches/lane.py compiles it with Icarus and reads every line.

`timescale 1ns / 1ps

module datapath_order;

    logic          rx_clk = 1'b0;
    logic          enable = 1'b0;
    logic [63:0]   rx_data = '0;
    logic [7:0]    rx_mon = '0;
    logic          cmd_ack, locked, activity, rx_word_clk;
    logic [15:0]   errors;
    logic [1:0]    rotation;
    logic [9:0]    ones;
    logic [175:0]  ones_given_one, ones_given_zero;
    logic [127:0]  rx_word;

    rx_datapath dut (
        .rx_clk(rx_clk), .enable(enable), .rx_data(rx_data), .rx_mon(rx_mon),
        .cmd_req(1'b0), .cmd_op(3'd0), .cmd_arg(2'd0), .cmd_ack(cmd_ack),
        .errors(errors), .locked(locked), .rotation(rotation), .ones(ones),
        .ones_given_one(ones_given_one), .ones_given_zero(ones_given_zero),
        .activity(activity), .rx_word(rx_word), .rx_word_clk(rx_word_clk)
    );

    always #2 rx_clk = ~rx_clk;

    // the lags start at -3, so lag 0 is the fourth
    localparam int LAG0 = 3;
    logic [7:0] monitor_reference;

    for (genvar j = 0; j < 8; j++) begin : g_probe
        assign monitor_reference[j] = dut.g_lag[LAG0].g_monitor[j].reference_bit;
    end

    initial begin
        @(negedge rx_clk) enable = 1'b1;
        repeat (3) @(negedge rx_clk);
        for (int r = 0; r < 4; r++) begin
            force dut.rotation = 2'(r);

            // one rx_data bit at a time through the capture register
            for (int n = 0; n < 64; n++) begin
                @(negedge rx_clk) rx_data = 64'd1 << n;
                @(negedge rx_clk);
                for (int p = 0; p < 64; p++)
                    if (dut.word[p]) $display("data %0d %0d %0d", r, n, p);
            end
            rx_data = '0;

            // one reference bit at a time in the word that the monitor bits are paired with
            force dut.reference = '0;
            force dut.reference_older = '0;
            for (int p = 0; p < 64; p++) begin
                force dut.reference_previous = 64'd1 << p;
                #1;
                for (int j = 0; j < 8; j++)
                    if (monitor_reference[j]) $display("monitor %0d %0d %0d", r, j, p);
            end
            release dut.reference;
            release dut.reference_older;
            release dut.reference_previous;
        end
        $display("done");
        $finish;
    end

endmodule
