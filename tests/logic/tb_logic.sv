// Logic testbench top

`timescale 1ps / 1ps

module tb_logic (
    input  logic         refclk,
    input  logic         rst_n,
    input  logic         rx_clk_free,
    input  logic         rx_clk_enable,
    input  logic [71:0]  lane_word,
    input  logic [4:0]   reg_address,
    input  logic [31:0]  reg_write_data,
    input  logic         reg_write,
    input  logic         reg_read,
    output logic [31:0]  reg_read_data,
    output logic [77:0]  controls,
    output logic [127:0] rx_word,
    output logic         rx_word_clk
);

    logic        rx_clk;
    logic [29:0] ofs;
    logic [6:0]  tap_even, tap_odd;
    logic [7:0]  mon_th;
    logic [1:0]  pi_sign, sel_force, sel_value;
    logic [15:0] pi_weight;
    logic        cal_short, pd, div_rst, rate;

    // The lane stops its clock only while the free clock is low, so no pulse is cut.
    assign rx_clk = rx_clk_free & rx_clk_enable;

    rx_logic u_logic (
        .refclk(refclk), .rst_n(rst_n),
        .reg_address(reg_address), .reg_write_data(reg_write_data), .reg_write(reg_write),
        .reg_read(reg_read), .reg_read_data(reg_read_data),
        .rx_clk(rx_clk), .rx_data(lane_word[63:0]), .rx_mon(lane_word[71:64]),
        .ofs(ofs), .tap_even(tap_even), .tap_odd(tap_odd), .mon_th(mon_th),
        .pi_sign(pi_sign), .pi_weight(pi_weight), .sel_force(sel_force), .sel_value(sel_value),
        .cal_short(cal_short), .pd(pd), .div_rst(div_rst), .rate(rate),
        .rx_word(rx_word), .rx_word_clk(rx_word_clk)
    );

    assign controls = {ofs, tap_even, tap_odd, mon_th, pi_sign, pi_weight,
                       sel_force, sel_value, cal_short, pd, div_rst, rate};

endmodule
