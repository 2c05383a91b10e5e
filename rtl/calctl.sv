// calctl: SAR controller of the offset trim
`timescale 1ns/1ps
module calctl #(
    parameter int SETTLE_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] t,
    output logic       th,
    output logic       cal,
    output logic       en,
    output logic       done
);
    typedef enum logic [2:0] {
        S_SETTLE = 3'd0,   // trim at mid-code, waiting for the loop to settle
        S_TRIAL  = 3'd1,   // trial bit raised; comparator input settling
        S_DECIDE = 3'd2,   // EN high: the comparator decides on this cycle's falling edge
        S_DONE   = 3'd3,   // final code and TH applied, DONE high, CAL still high
        S_IDLE   = 3'd4    // CAL low, electrodes in use
    } state_t;

    logic [1:0] rst_sync;   // synchronised release of the asynchronous reset
    logic       rst_n_s;
    state_t     state;
    logic [2:0] bit_idx;    // bit under trial, 5 down to 0
    logic [2:0] count;      // settle counter

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_n_s = rst_sync[1];

    always_ff @(posedge clk or negedge rst_n_s) begin
        if (!rst_n_s) begin
            state   <= S_SETTLE;
            t       <= 6'b100000;
            th      <= 1'b0;
            cal     <= 1'b1;
            en      <= 1'b0;
            done    <= 1'b0;
            bit_idx <= 3'd5;
            count   <= 3'd0;
        end else begin
            case (state)
                S_SETTLE: begin
                    // Code 32 is already the trial of bit 5: settling here is its trial time.
                    if (count == 3'(SETTLE_CYCLES - 1)) begin
                        state <= S_DECIDE;
                        en    <= 1'b1;
                    end
                    count <= count + 3'd1;
                end
                S_TRIAL: begin
                    state <= S_DECIDE;
                    en    <= 1'b1;
                end
                S_DECIDE: begin
                    en <= 1'b0;
                    if (bit_idx == 3'd0) begin
                        t[0]  <= ~cmp & t[0];
                        th    <= 1'b1;
                        done  <= 1'b1;
                        state <= S_DONE;
                    end else begin
                        // keep or drop the bit under trial, raise the next one
                        t[bit_idx]        <= ~cmp & t[bit_idx];
                        t[bit_idx - 3'd1] <= 1'b1;
                        bit_idx           <= bit_idx - 3'd1;
                        state             <= S_TRIAL;
                    end
                end
                S_DONE: begin
                    cal   <= 1'b0;
                    state <= S_IDLE;
                end
                default: ;  // S_IDLE: hold the code until the next reset
            endcase
        end
    end
endmodule
