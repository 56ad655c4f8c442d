// Interpolator code stepper

// Codes run 0 to 63 over one clock period, 16 per quadrant, and code 0 takes
// both positive pairs. Weight w is the number of unit cells on Q. A quadrant
// boundary takes two cycles, so each sign bit flips only while its own weight
// is zero.
module rx_phase_stepper (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  target,
    input  logic        up,
    output logic [5:0]  code,
    output logic        settled,
    output logic [1:0]  pi_sign,      // bit 0 high selects +I, bit 1 high +Q
    output logic [15:0] pi_weight
);

    logic [4:0] weight;
    logic       boundary;
    logic [1:0] quadrant;
    logic [3:0] step;

    assign quadrant = code[5:4];
    assign step     = code[3:0];
    assign settled  = (code == target) && !boundary;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= '0;
            weight   <= '0;
            pi_sign  <= 2'b11;
            boundary <= 1'b0;
        end else if (!settled) begin
            if (up) begin
                if (step != 4'd15) begin
                    weight <= quadrant[0] ? weight - 5'd1 : weight + 5'd1;
                    code   <= code + 6'd1;
                end else if (!boundary) begin
                    weight   <= quadrant[0] ? 5'd0 : 5'd16;
                    boundary <= 1'b1;
                end else begin
                    if (quadrant[0]) pi_sign[1] <= ~pi_sign[1];
                    else             pi_sign[0] <= ~pi_sign[0];
                    code     <= code + 6'd1;
                    boundary <= 1'b0;
                end
            end else begin
                if (step != 4'd0) begin
                    weight <= quadrant[0] ? weight + 5'd1 : weight - 5'd1;
                    code   <= code - 6'd1;
                end else if (!boundary) begin
                    if (quadrant[0]) pi_sign[0] <= ~pi_sign[0];
                    else             pi_sign[1] <= ~pi_sign[1];
                    boundary <= 1'b1;
                end else begin
                    weight   <= quadrant[0] ? 5'd15 : 5'd1;
                    code     <= code - 6'd1;
                    boundary <= 1'b0;
                end
            end
        end
    end

    always_comb begin
        for (int i = 0; i < 16; i++) pi_weight[i] = i < weight;
    end

endmodule
