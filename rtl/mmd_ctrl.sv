// mmd_ctrl: the multi-modulus divider's control word, p = N_int + y - 16, registered on div.
//
// The MMD (4 cells of 2/3, moduli 16..31) divides by 16 + p. With N_int in 16..31 and the MASH
// output y in [-3, +4], N_int + y - 16 is in 0..15 for every ratio in use (N_int 25, 26 give
// moduli 22..30). A setting outside that range would wrap p by 16 moduli, a phase error of 16
// VCO periods in one cycle; the word is clamped to 0..15 instead, so a bad setting only biases
// the ratio. p comes straight from flops and one mux: the transistor MMD latches p on a chain edge
// after its last read, so p only has to settle within 2 ns of div.
// rst is asynchronous, active high; the registered word resets to P_RST (default 10: divide by 26).
//
// Release preset: while the sequencer holds the chain (restart high, div stopped) and until the
// first div edge after it lets go, p is N_int - 16 - k_rel instead, so the first whole divider
// period after the release is k_rel oscillator cycles short (k_rel > 0) or long (k_rel < 0). That
// places the loop's first phase error ahead of band search's frequency residue, so the filter's
// integrator starts charging toward the lock voltage at once (note "loop: lock from band search's residue takes longer than CI can simulate; the release preset").
// k_rel = 0 releases plainly.

`timescale 1ps / 1ps

module mmd_ctrl #(
    parameter logic [3:0] P_RST = 4'd10     // registered p after reset: modulus 16 + 10 = 26
) (
    input  logic              div,      // divider output: the clock
    input  logic              rst,      // asynchronous reset, active high
    input  logic              restart,  // the MMD's restart (chain held), from the sequencer
    input  logic signed [3:0] k_rel,    // release preset, oscillator cycles, -8..+7
    input  logic [4:0]        n_int,    // integer part of the ratio, 16..31
    input  logic signed [3:0] y,        // MASH output, -3..+4
    output logic [3:0]        p         // modulus control, MMD divides by 16 + p
);

    logic signed [6:0] sum, sum_rel;    // N_int + y - 16 in -19..+22; N_int - 16 - k_rel
    logic        [3:0] p_next, p_rel, p_q;
    logic              first;           // from restart to the first div edge after it

    assign sum     = $signed({2'b00, n_int}) + 7'(y) - 7'sd16;
    assign p_next  = (sum < 0)   ? 4'd0  :
                     (sum > 15)  ? 4'd15 : sum[3:0];
    assign sum_rel = $signed({2'b00, n_int}) - 7'sd16 - 7'(k_rel);
    assign p_rel   = (sum_rel < 0)  ? 4'd0  :
                     (sum_rel > 15) ? 4'd15 : sum_rel[3:0];

    always_ff @(posedge div or posedge rst) begin
        if (rst) p_q <= P_RST;
        else     p_q <= p_next;
    end

    logic held;                         // the chain is held: restart, or a reset (it starts held)
    assign held = rst | restart;

    always_ff @(posedge div or posedge held) begin
        if (held) first <= 1'b1;
        else      first <= 1'b0;
    end

    assign p = first ? p_rel : p_q;

endmodule
