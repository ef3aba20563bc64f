`timescale 1ns/1ps
// nowla_cal: chopped two-pass successive-approximation search of the replica gm trim.
//
// Ports
//   clk    calibration clock from the bench (40 MHz); everything moves on its rising edge
//   rst_n  asynchronous, active-low reset; the search starts when it is released
//   cmp    comparator decision, held by its SR latch after the strobe; read at the
//          rising edge that ends a strobe-high clock
//   code   6-bit DAC code: 32 during reset, the trial code during the search, the final
//          code (one above the passes' rounded mean, at most 63) once done
//   chop   0 in pass A, 1 in pass B (swaps the replica gates and the side of Iref')
//   cal_en 1 from reset through both passes (replica and Iref' on), 0 once done
//   strobe comparator clock: high for the third clock of every bit, low otherwise
//   done   1 once the final code is applied; everything then holds until the next reset
//   clip   1 (with done) if either pass ended at code 0 or 63
//   code_a, code_b  the result of each pass (0 until that pass ends), for benches
//
// Sequence, counted in rising edges of clk after rst_n is released (40 MHz: 25 ns each):
//   edges 1, 2     wait (code 32, cal_en 1: replica and bias settle); edge 2 applies the
//                  first trial code of pass A (32), chop 0, strobe low
//   3 clocks a bit, MSB first: the edge that applies a trial code (bit under test = 1)
//                  leaves strobe low; the next edge keeps it low (vb and the replica settle
//                  for two clocks, 50 ns: one clock left vb up to 4 mV off, doc/design_notes.md);
//                  the edge after raises strobe and the comparator decides; the edge after
//                  that reads cmp, decides the bit, lowers strobe and applies the next trial
//                  code. Strobe is high after edges 4, 7, ..., 37.
//                  Pass A (chop 0): cmp = 1 means gm ABOVE target, so the bit is cleared.
//                  Pass B (chop 1): cmp = 1 means gm BELOW target, so the bit is kept.
//   edge 20        last decision of pass A: code_a, chop 1, first trial of pass B (32)
//   edge 38        last decision of pass B: code_b; code = code_b for one clock
//   edge 39        code = min(63, (code_a + code_b + 3) >> 1) (8-bit sum), cal_en 0, done 1,
//                  clip; the final code is one above the passes' rounded mean: each pass stops
//                  at the last code under the need (half a code low on average), and the
//                  core's gm reads 0.7 % under its replicas' (its source on Ls's loss, about
//                  0.6 code at mid-range; doc/design_notes.md).
//                  strobe stays low, chop stays 1; all holds until the next reset.
// Registers: 31 flip-flops, all on the asynchronous reset.
module nowla_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       chop,
    output logic       cal_en,
    output logic       strobe,
    output logic       done,
    output logic       clip,
    output logic [5:0] code_a,
    output logic [5:0] code_b
);

    localparam logic [5:0] MID = 6'd32;

    typedef enum logic [2:0] {
        S_WAIT   = 3'd0,   // settling clocks after reset
        S_TRIAL  = 3'd1,   // trial code applied, strobe low
        S_SETTLE = 3'd5,   // second settling clock, strobe low
        S_STROBE = 3'd2,   // strobe high, comparator deciding
        S_AVG    = 3'd3,   // both passes done: apply the mean next
        S_DONE   = 3'd4    // final code held
    } state_t;

    state_t     state;
    logic       wait_cnt;  // counts the two settling clocks
    logic [2:0] bit_idx;   // bit under test, 5 (MSB) down to 0

    // Decision for the bit under test: keep it (1) or clear it (0).
    // Pass A (chop 0): keep when cmp = 0 (gm not above target).
    // Pass B (chop 1): keep when cmp = 1 (gm below target, chopped).
    logic       keep;
    assign keep = cmp ^ ~chop;

    // Trial code with the bit under test replaced by the decision.
    logic [5:0] decided;
    always_comb begin
        decided = code;
        decided[bit_idx] = keep;
    end

    // One above the rounded mean of the two passes, on an 8-bit sum, held at 63.
    logic [7:0] sum;
    assign sum = {2'b0, code_a} + {2'b0, code_b} + 8'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_WAIT;
            wait_cnt <= 1'b0;
            bit_idx  <= 3'd5;
            code     <= MID;
            chop     <= 1'b0;
            cal_en   <= 1'b1;
            strobe   <= 1'b0;
            done     <= 1'b0;
            clip     <= 1'b0;
            code_a   <= 6'd0;
            code_b   <= 6'd0;
        end else begin
            case (state)
                S_WAIT: begin
                    wait_cnt <= 1'b1;
                    if (wait_cnt) begin
                        // first trial of pass A: MSB set, the rest cleared
                        state   <= S_TRIAL;
                        bit_idx <= 3'd5;
                        code    <= MID;
                    end
                end
                S_TRIAL: begin
                    state  <= S_SETTLE;
                end
                S_SETTLE: begin
                    state  <= S_STROBE;
                    strobe <= 1'b1;
                end
                S_STROBE: begin
                    strobe <= 1'b0;
                    if (bit_idx != 3'd0) begin
                        // decide this bit, set the next one on trial
                        state   <= S_TRIAL;
                        bit_idx <= bit_idx - 3'd1;
                        code    <= decided | (6'd1 << (bit_idx - 3'd1));
                    end else if (!chop) begin
                        // end of pass A: keep its result, start pass B at mid-scale
                        code_a  <= decided;
                        chop    <= 1'b1;
                        state   <= S_TRIAL;
                        bit_idx <= 3'd5;
                        code    <= MID;
                    end else begin
                        // end of pass B
                        code_b <= decided;
                        code   <= decided;
                        state  <= S_AVG;
                    end
                end
                S_AVG: begin
                    code   <= sum[7] ? 6'd63 : sum[6:1];
                    cal_en <= 1'b0;
                    done   <= 1'b1;
                    clip   <= (code_a == 6'd0) || (code_a == 6'd63) ||
                              (code_b == 6'd0) || (code_b == 6'd63);
                    state  <= S_DONE;
                end
                default: begin
                    // S_DONE (and any unused state): hold every output
                    state <= S_DONE;
                end
            endcase
        end
    end

endmodule
