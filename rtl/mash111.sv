// mash111: third-order MASH 1-1-1 delta-sigma modulator for the fractional-N divider.
//
// Three first-order accumulators of modulus M = 2^24 in cascade, clocked on div. Stage k adds
// the new residue of stage k-1 (stage 1 adds the fraction plus a one-LSB dither bit), and its
// carry c_k is the stage's output. With e_k the residues (normalised to M):
//   c1 = F - (1 - z^-1) e1,   c2 = e1 - (1 - z^-1) e2,   c3 = e2 - (1 - z^-1) e3
//   y  = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3 = F - (1 - z^-1)^3 e3
// so y carries the fraction F = frac / 2^24 with third-order shaped quantisation noise, and
// y = c1 + (c2 - c2[n-1]) + (c3 - 2 c3[n-1] + c3[n-2]) lies in [-3, +4].
//
// The dither is the output of a 23-bit maximal-length LFSR (x^23 + x^18 + 1), added at the LSB of
// stage 1: it breaks the limit cycles of short-period fractions and moves the mean by only
// 2^-25. It is seeded by the parameter SEED at reset, so every run is repeatable.
// Integer mode (int_mode = 1) forces the fraction and the dither to zero and clears the
// accumulators, so y = 0 on every cycle.
// rst is asynchronous and active high; frac and int_mode change only while rst is high
// (architecture: they reach the div domain only while the MASH is held in reset).

`timescale 1ps / 1ps

module mash111 #(
    parameter int          WF   = 24,           // fraction width: resolution 156.25 MHz / 2^24 = 9.3 Hz
    parameter logic [22:0] SEED = 23'h5a3c96    // dither LFSR seed (any non-zero value)
) (
    input  logic                 div,       // divider output: the modulator's clock
    input  logic                 rst,       // asynchronous reset, active high
    input  logic                 int_mode,  // 1: integer mode, y = 0, no dither
    input  logic [WF-1:0]        frac,      // fraction F = frac / 2^WF, 0 <= F < 1
    output logic signed [3:0]    y          // output in [-3, +4]
);

    // Dither source: Fibonacci LFSR, taps 23 and 18 (period 2^23 - 1).
    logic [22:0] lfsr;
    logic        dith;
    assign dith = lfsr[0] & ~int_mode;

    always_ff @(posedge div or posedge rst) begin
        if (rst) lfsr <= SEED;
        else     lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end

    // Accumulator stages: each sum is WF+1 bits, the top bit is the carry.
    logic [WF-1:0] acc1, acc2, acc3;        // residues e1, e2, e3 (registered)
    logic [WF:0]   s1, s2, s3;              // this cycle's sums
    logic [WF-1:0] f_eff;

    assign f_eff = int_mode ? '0 : frac;
    assign s1 = {1'b0, acc1} + {1'b0, f_eff} + {{WF{1'b0}}, dith};
    assign s2 = {1'b0, acc2} + {1'b0, s1[WF-1:0]};
    assign s3 = {1'b0, acc3} + {1'b0, s2[WF-1:0]};

    // Carries and their delays for the noise-cancelling differentiators.
    logic c1, c2, c2_d, c3, c3_d, c3_dd;

    always_ff @(posedge div or posedge rst) begin
        if (rst) begin
            acc1 <= '0;  acc2 <= '0;  acc3 <= '0;
            c1   <= 1'b0;
            c2   <= 1'b0; c2_d <= 1'b0;
            c3   <= 1'b0; c3_d <= 1'b0; c3_dd <= 1'b0;
        end else if (int_mode) begin
            acc1 <= '0;  acc2 <= '0;  acc3 <= '0;
            c1   <= 1'b0;
            c2   <= 1'b0; c2_d <= 1'b0;
            c3   <= 1'b0; c3_d <= 1'b0; c3_dd <= 1'b0;
        end else begin
            acc1 <= s1[WF-1:0];
            acc2 <= s2[WF-1:0];
            acc3 <= s3[WF-1:0];
            c1   <= s1[WF];
            c2   <= s2[WF]; c2_d <= c2;
            c3   <= s3[WF]; c3_d <= c3; c3_dd <= c3_d;
        end
    end

    // y = c1 + (c2 - c2_d) + (c3 - 2 c3_d + c3_dd), from registers only.
    assign y = $signed({3'b000, c1})
             + $signed({3'b000, c2}) - $signed({3'b000, c2_d})
             + $signed({3'b000, c3}) - $signed({2'b00, c3_d, 1'b0}) + $signed({3'b000, c3_dd});

endmodule
