// Register block

module rx_registers (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic [4:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    input  logic        read,
    output logic [31:0] read_data,

    // configuration
    output logic        start,
    output logic        idle,
    output logic        rate,
    output logic        force_code,
    output logic        force_tap,
    output logic [5:0]  override_code,
    output logic [6:0]  override_tap,
    output logic [5:0]  start_code,
    output logic [1:0]  sweep_shift,
    output logic [5:0]  span,
    output logic [7:0]  bias_wait,
    output logic [7:0]  reset_cycles,
    output logic [15:0] timeout_limit,
    output logic [3:0]  cursor_select,

    // status
    input  logic [3:0]  state_code,
    input  logic        trained,
    input  logic        checker_lock,
    input  logic        no_eye,
    input  logic [4:0]  exhausted,
    input  logic [8:0]  timeouts,
    input  logic [5:0]  trained_code,
    input  logic [6:0]  trained_tap,
    input  logic [5:0]  coarse_code,
    input  logic [31:0] trained_eye,
    input  logic [15:0] error_count,
    input  logic [31:0] cursor_value,
    input  logic [3:0]  train_count,
    input  logic [29:0] trims
);

    localparam logic [4:0] A_CONTROL  = 5'h00;
    localparam logic [4:0] A_OVERRIDE = 5'h01;
    localparam logic [4:0] A_SEARCH   = 5'h02;
    localparam logic [4:0] A_TIMING   = 5'h03;
    localparam logic [4:0] A_STATUS   = 5'h04;
    localparam logic [4:0] A_TIMEOUTS = 5'h05;
    localparam logic [4:0] A_RESULT   = 5'h06;
    localparam logic [4:0] A_EYE      = 5'h07;
    localparam logic [4:0] A_ERRORS   = 5'h08;
    localparam logic [4:0] A_CURSOR   = 5'h09;
    localparam logic [4:0] A_SELECT   = 5'h0a;
    localparam logic [4:0] A_TRIM     = 5'h0b;
    localparam logic [4:0] A_BUS      = 5'h0c;

    logic bus_error;

    // decode
    logic writable, readable;

    always_comb begin
        writable = address == A_CONTROL || address == A_OVERRIDE || address == A_SEARCH
                || address == A_TIMING || address == A_SELECT || address == A_BUS;
        readable = writable || (address >= A_STATUS && address <= A_TRIM);
    end

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start         <= 1'b0;
            idle          <= 1'b0;
            rate          <= 1'b0;
            force_code    <= 1'b0;
            force_tap     <= 1'b0;
            override_code <= '0;
            override_tap  <= '0;
            start_code    <= '0;
            sweep_shift   <= 2'd1;
            span          <= 6'd32;
            bias_wait     <= 8'd8;
            reset_cycles  <= 8'd4;
            timeout_limit <= 16'hffff;
            cursor_select <= '0;
            bus_error     <= 1'b0;
        end else begin
            start <= 1'b0;
            if (write) begin
                case (address)
                    A_CONTROL: begin
                        start <= write_data[0];
                        idle  <= write_data[1];
                        rate  <= write_data[2];
                    end
                    A_OVERRIDE: begin
                        force_code    <= write_data[0];
                        force_tap     <= write_data[1];
                        override_code <= write_data[13:8];
                        override_tap  <= write_data[22:16];
                    end
                    A_SEARCH: begin
                        start_code  <= write_data[5:0];
                        sweep_shift <= write_data[9:8];
                        span        <= (write_data[21:16] < 6'd2) ? 6'd2 : write_data[21:16];
                    end
                    A_TIMING: begin
                        bias_wait     <= write_data[7:0];
                        reset_cycles  <= write_data[15:8];
                        timeout_limit <= write_data[31:16];
                    end
                    A_SELECT: cursor_select <= write_data[3:0];
                    A_BUS:    if (write_data[0]) bus_error <= 1'b0;
                    default:  bus_error <= 1'b1;
                endcase
            end
            if (read && !readable) bus_error <= 1'b1;
        end
    end

    // reads
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else if (read) begin
            case (address)
                A_CONTROL:  read_data <= {29'd0, rate, idle, 1'b0};
                A_OVERRIDE: read_data <= {9'd0, override_tap, 2'd0, override_code, 6'd0, force_tap, force_code};
                A_SEARCH:   read_data <= {10'd0, span, 6'd0, sweep_shift, 2'd0, start_code};
                A_TIMING:   read_data <= {timeout_limit, reset_cycles, bias_wait};
                A_STATUS:   read_data <= {train_count, 11'd0, exhausted, 4'd0, no_eye, checker_lock, trained,
                                          1'b0, state_code};
                A_TIMEOUTS: read_data <= {23'd0, timeouts};
                A_RESULT:   read_data <= {10'd0, coarse_code, 1'b0, trained_tap, 2'd0, trained_code};
                A_EYE:      read_data <= trained_eye;
                A_ERRORS:   read_data <= {16'd0, error_count};
                A_CURSOR:   read_data <= cursor_value;
                A_SELECT:   read_data <= {28'd0, cursor_select};
                A_TRIM:     read_data <= {2'd0, trims};
                A_BUS:      read_data <= {31'd0, bus_error};
                default:    read_data <= '0;
            endcase
        end
    end

endmodule
