// loop_digital: the divider-domain logic that ngspice's d_cosim runs inside the loop deck:
// mash111 and mmd_ctrl, with one input vector and one output vector (Verilator reorders
// separate ports; a single vector keeps the deck's bit order fixed for Icarus and Verilator).
//
// din[31:0]  = {k_rel[3:0], frac[23:5], n_int[4:0], int_mode, restart, rst, div}
//              (the deck lists din[31] first). d_cosim's Icarus shim passes at most 32 input bits
//              a vector (with a 37-bit din, k_rel in its top bits read unknown: note "loop: lock from band search's residue takes longer than CI can simulate; the release preset"),
//              so the fraction's 5 LSBs are 0 here: 19 bits, steps of 2^-19 of f_ref.
// dout[7:0]  = {p[3:0], y[3:0]}                               (the deck lists p[3] first)
// Settings tied in the deck: frac = 0, n_int = 26, int_mode = 1, so p = 10 once running; k_rel is
// the loop bench's release preset, and restart the deck's restart line.

`timescale 1ps / 1ps

module loop_digital (
    input  logic [31:0] din,
    output logic [7:0]  dout
);

    logic              div, rst, restart, int_mode;
    logic signed [3:0] k_rel;
    logic [4:0]        n_int;
    logic [23:0]       frac;
    logic signed [3:0] y;
    logic [3:0]        p;

    assign {k_rel, frac[23:5], n_int, int_mode, restart, rst, div} = din;
    assign frac[4:0] = 5'd0;

    mash111 u_mash (.div(div), .rst(rst), .int_mode(int_mode), .frac(frac), .y(y));
    mmd_ctrl u_ctrl (.div(div), .rst(rst), .restart(restart), .k_rel(k_rel), .n_int(n_int), .y(y), .p(p));

    assign dout = {p, y};

endmodule
