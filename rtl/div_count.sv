// div_count: the divider's edge count, carried from the div domain into refclk (DR-8).
//
// A free-running binary counter on div is turned into Gray code and held in a div-domain
// register, so exactly one bit changes per div edge. Refclk reads it through two flops: a read
// that lands on a change sees either the old or the new count, never a mix, and the two flops
// give a metastable first flop a whole refclk cycle to resolve. The refclk side turns the Gray
// word back into binary; consumers take differences modulo 2^W.
// W = 12: the largest count a consumer takes is band search's window of 1024 refclk cycles, at
// most 1024 * 4.6 GHz / (25.6 * 4.0 GHz) ~ 1160 edges at the oscillator's fastest band, below
// 2^12 = 4096, so the modulo difference never wraps more than once.
// The div-domain counter has no reset of its own: it is free-running, and only differences are
// used; rst_div (asynchronous, active high) just gives simulation a known start.

`timescale 1ps / 1ps

module div_count #(
    parameter int W = 12
) (
    input  logic         div,       // divider output (div domain)
    input  logic         rst_div,   // asynchronous reset of the div-domain counter, active high
    input  logic         refclk,    // reference clock (refclk domain)
    input  logic         rst_ref,   // asynchronous reset of the refclk flops, active high
    output logic [W-1:0] cnt        // div edges seen so far, binary, in refclk
);

    // div domain: binary counter and its Gray image, both registered.
    logic [W-1:0] bin_d, gray_d;
    always_ff @(posedge div or posedge rst_div) begin
        if (rst_div) begin
            bin_d  <= '0;
            gray_d <= '0;
        end else begin
            bin_d  <= bin_d + 1'b1;
            gray_d <= (bin_d + 1'b1) ^ ((bin_d + 1'b1) >> 1);   // Gray of the new count
        end
    end

    // refclk domain: two-flop synchroniser on the Gray word.
    logic [W-1:0] gray_s1, gray_s2;
    always_ff @(posedge refclk or posedge rst_ref) begin
        if (rst_ref) begin
            gray_s1 <= '0;
            gray_s2 <= '0;
        end else begin
            gray_s1 <= gray_d;
            gray_s2 <= gray_s1;
        end
    end

    // Gray to binary: b[i] = XOR of g[W-1:i].
    for (genvar i = 0; i < W; i++) begin : g2b
        assign cnt[i] = ^(gray_s2 >> i);
    end

endmodule
