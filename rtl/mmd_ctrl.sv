// mmd_ctrl: the multi-modulus divider's control word, p = N_int + y - 16, registered on div.
//
// The MMD (4 cells of 2/3, moduli 16..31) divides by 16 + p. With N_int in 16..31 and the MASH
// output y in [-3, +4], N_int + y - 16 is in 0..15 for every ratio in use (N_int 25, 26 give
// moduli 22..30). A setting outside that range would wrap p by 16 moduli, a phase error of 16
// VCO periods in one cycle; the word is clamped to 0..15 instead, so a bad setting only biases
// the ratio. p comes straight from flops: the transistor MMD latches it on a chain edge after its
// last read, so p only has to settle within 2 ns of div.
// rst is asynchronous, active high; p resets to P_RST (default 10: divide by 26, integer mode).

`timescale 1ps / 1ps

module mmd_ctrl #(
    parameter logic [3:0] P_RST = 4'd10     // p during reset: modulus 16 + 10 = 26
) (
    input  logic              div,      // divider output: the clock
    input  logic              rst,      // asynchronous reset, active high
    input  logic [4:0]        n_int,    // integer part of the ratio, 16..31
    input  logic signed [3:0] y,        // MASH output, -3..+4
    output logic [3:0]        p         // modulus control, MMD divides by 16 + p
);

    logic signed [6:0] sum;             // N_int + y - 16 in -19..+22
    logic        [3:0] p_next;

    assign sum    = $signed({2'b00, n_int}) + 7'(y) - 7'sd16;
    assign p_next = (sum < 0)   ? 4'd0  :
                    (sum > 15)  ? 4'd15 : sum[3:0];

    always_ff @(posedge div or posedge rst) begin
        if (rst) p <= P_RST;
        else     p <= p_next;
    end

endmodule
