// Offset trim search
`timescale 1ns / 1ps

module pga_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic       code_load,
    input  logic [4:0] code_in,
    input  logic       decision,
    output logic [4:0] code,
    output logic       done,
    output logic       search,
    output logic       trim_mode,
    output logic       out_reset
);

    typedef enum logic [1:0] {IDLE, RESET, DECIDE} state_t;

    localparam logic [4:0] MID_SCALE = 5'b10000;

    state_t     state;
    logic [2:0] bit_index;
    logic [1:0] trim_sync;
    logic       trim_seen;

    // Synchronise the trim request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_sync <= 2'b00;
            trim_seen <= 1'b0;
        end else begin
            trim_sync <= {trim_sync[0], trim};
            trim_seen <= trim_sync[1];
        end
    end

    wire trim_start = trim_sync[1] && !trim_seen;

    // Next state of the search
    state_t next_state;
    always_comb begin
        case (state)
            IDLE:      if (trim_start) next_state = RESET;
                       else next_state = IDLE;
            RESET:     next_state = DECIDE;
            DECIDE:    if (bit_index == 3'd0) next_state = IDLE;
                       else next_state = RESET;
            default:   next_state = IDLE;
        endcase
    end

    // Binary search, one clock of output reset and one of integration a bit.
    // The comparator decides at the falling edge inside the integration
    // clock, 200 ns after the reset ends, and its latched decision is read
    // at the next edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 3'd4;
            code      <= MID_SCALE;
            done      <= 1'b0;
        end else begin
            state <= next_state;
            case (state)
                IDLE: begin
                    if (trim_start) begin
                        bit_index <= 3'd4;
                        code      <= MID_SCALE;
                        done      <= 1'b0;
                    end else if (code_load) begin
                        code <= code_in;
                    end
                end
                DECIDE: begin
                    // Keep the trial bit while the output still sits high
                    if (!decision) code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        done <= 1'b1;
                    end else begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end
                end
                default: ;
            endcase
        end
    end

    // Register the controls, so that no decoding glitch reaches a switch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_mode <= 1'b0;
            search    <= 1'b0;
            out_reset <= 1'b0;
        end else begin
            trim_mode <= (next_state != IDLE);
            search    <= (next_state != IDLE);
            out_reset <= (next_state == RESET);
        end
    end

endmodule
