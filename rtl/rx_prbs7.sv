// Parallel PRBS7 generator

// Bit 0 of state holds the latest bit b[k-1] and bit 6 holds b[k-7].
// Word bit 0 is the oldest, so the word runs in time order.
module rx_prbs7 #(
    parameter int WIDTH = 64
) (
    input  logic [6:0]       state,
    output logic [WIDTH-1:0] word,
    output logic [6:0]       next_state
);

    // State bits that bit `index` of the history depends on, where history
    // bits 0 to 6 are b[k-7] to b[k-1] and the word follows them. Each output
    // is one XOR of the state, so no long chain ripples in simulation.
    function automatic logic [6:0] bit_mask(input int index);
        logic [48:0] window;
        logic [6:0]  next;
        for (int k = 0; k < 7; k++) window[7 * k +: 7] = 7'(1 << (6 - k));
        for (int i = 7; i <= index; i++) begin
            next   = window[7 +: 7] ^ window[0 +: 7];
            window = {next, window[48:7]};
        end
        return (index < 7) ? 7'(1 << (6 - index)) : window[42 +: 7];
    endfunction

    for (genvar i = 0; i < WIDTH; i++) begin : g_bit
        localparam logic [6:0] MASK = bit_mask(i + 7);
        assign word[i] = ^(state & MASK);
    end

    for (genvar i = 0; i < 7; i++) begin : g_next
        localparam logic [6:0] MASK = bit_mask(WIDTH + 6 - i);
        assign next_state[i] = ^(state & MASK);
    end

endmodule
