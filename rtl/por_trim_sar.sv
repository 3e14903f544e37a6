// successive-approximation trim controller, clocked by the tester at 1 MHz
// per bit from the MSB: set it, REARM high, wait, sample DET through two flip-flops, keep it if DET = 1
// the search starts when the tester releases rst_n and ends with done high until the next reset
// outputs come straight from flip-flops: no decode glitch reaches REARM or TRIM
`timescale 1ns / 1ps
module por_trim_sar #(
    parameter int REARM_CYCLES = 10,  // 10 us at 1 MHz
    parameter int WAIT_CYCLES  = 41   // decision takes DET as it was 40 us after REARM fell (two synchroniser stages)
) (
    input  logic       clk,
    input  logic       rst_n,  // asynchronous, from the tester, never from RST
    input  logic       det,
    output logic [3:0] trim,
    output logic       rearm,
    output logic       done
);
    localparam int CW = $clog2(WAIT_CYCLES > REARM_CYCLES ? WAIT_CYCLES : REARM_CYCLES) + 1;

    logic [CW-1:0] count;
    logic [1:0]    bit_i;
    logic [1:0]    sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], det};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim  <= 4'b1000;
            rearm <= 1'b1;
            done  <= 1'b0;
            bit_i <= 2'd3;
            count <= '0;
        end else if (!done) begin
            if (rearm) begin
                if (count == CW'(REARM_CYCLES - 1)) begin
                    rearm <= 1'b0;
                    count <= '0;
                end else count <= count + 1'b1;
            end else if (count == CW'(WAIT_CYCLES)) begin
                // decide this bit, then start the next trial
                trim[bit_i] <= sync[1];
                count       <= '0;
                if (bit_i == 2'd0) done <= 1'b1;
                else begin
                    trim[bit_i - 1'b1] <= 1'b1;
                    bit_i <= bit_i - 1'b1;
                    rearm <= 1'b1;
                end
            end else count <= count + 1'b1;
        end
    end
endmodule
