// tb_mash111: mash111 and mmd_ctrl clocked by an ideal 156.25 MHz div, for tests/test_rtl.py.
// Plusargs: +frac=<0..2^24-1> +nint=<16..31> +imode=<0|1> +cycles=<n>.
// Holds reset for 3 cycles with the settings applied, releases it, then prints "y p" at each
// falling edge of div for <cycles> cycles (y as a signed number, p as unsigned).

`timescale 1ps / 1ps

module tb_mash111;
    localparam int T_DIV = 6400;            // 156.25 MHz

    logic              div = 1'b0, rst = 1'b1, int_mode;
    logic [23:0]       frac;
    logic [4:0]        n_int;
    logic signed [3:0] y;
    logic [3:0]        p;
    int                f, n, im, cycles;

    mash111  dut_mash (.div(div), .rst(rst), .int_mode(int_mode), .frac(frac), .y(y));
    mmd_ctrl dut_ctrl (.div(div), .rst(rst), .restart(1'b0), .k_rel(4'sd0), .n_int(n_int), .y(y), .p(p));

    always #(T_DIV / 2) div = ~div;

    initial begin
        if (!$value$plusargs("frac=%d", f))        f = 0;
        if (!$value$plusargs("nint=%d", n))        n = 26;
        if (!$value$plusargs("imode=%d", im))      im = 0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 4096;
        frac = f[23:0]; n_int = n[4:0]; int_mode = im[0];
        repeat (3) @(negedge div);
        rst = 1'b0;
        repeat (cycles) begin
            @(negedge div);
            $display("%0d %0d", y, p);
        end
        $finish;
    end
endmodule
