// lock_det: lock and loss-of-lock detector on the divider's edge count (refclk domain, DR-8).
//
// Windows of M refclk cycles follow back to back, and at each window's end the div edges seen
// in it (count, a difference of div_count's synchronised count) give count - M. Their running
// sum Sigma = (div edges) - (reference cycles) since the sum was cleared is the loop's phase
// slip in whole divider cycles, so any frequency error makes it grow without bound: 10 MHz at
// 4.06 GHz (2460 ppm) adds 0.63 a window of 256 and leaves +-1 within three windows, and a
// slip of one cycle in a thousand windows still ends lock. A single window's count, as the
// release-0.1 detector used, resolves only +-1 in 256 (3900 ppm).
//   acquire: Sigma within +-1 at the end of 4 windows in a row -> lock; Sigma leaving +-1 clears
//            Sigma and the run of good windows (the loop may still be settling).
//   locked:  |Sigma| >= 3 -> loss of lock (two whole cycles slipped beyond the +-1 that sampling
//            the count at a window edge allows either way).
//   a window with no div edge at all raises no_clock and clears lock at once.
// M = 2^m_log2, m_log2 from the register block (default 8: M = 256), clamped to 4..10 so a
// window's count stays below div_count's 2^12.
// en low holds the detector cleared; its first window starts on the cycle en is seen high and
// is not judged (only its no-clock is): it holds the release, where the MMD restarts on a
// reference edge and the loop settles, and a count short by one there would let a loop 10 MHz
// off pass four windows (bench logic, test_offset_10mhz_not_locked, 2026-12-21: count 255, then
// Sigma -1, 0, 0, +1 and lock). From the second window on, Sigma telescopes: after k windows it
// is the phase slipped since that first window's end within +-1, so 4 windows at 2460 ppm give
// |Sigma| >= 2 and no lock.

`timescale 1ps / 1ps

module lock_det #(
    parameter int W = 12,           // div_count width
    parameter int NGOOD = 4         // windows in a row within +-1 for lock
) (
    input  logic               refclk,
    input  logic               rst,         // asynchronous, active high
    input  logic               en,          // run (loop released)
    input  logic [3:0]         m_log2,      // window length M = 2^m_log2
    input  logic [W-1:0]       cnt,         // div_count's count, refclk domain
    output logic               lock,
    output logic               no_clock,    // the last window saw no div edge
    output logic signed [13:0] sigma        // Sigma(count - M), for the status register
);

    logic [3:0]   ml;
    logic [10:0]  timer;                    // refclk cycles into the window
    logic [W-1:0] cnt_start;                // count at the window's start
    logic [2:0]   good;                     // windows in a row within +-1
    logic [W-1:0] count;                    // div edges in the window ending now
    logic [10:0]  mwin;
    logic signed [14:0] diff, s;            // count - M; the new Sigma
    logic         win_end;
    logic         primed;                   // the first window (the release) is over

    assign ml      = (m_log2 < 4) ? 4'd4 : (m_log2 > 10) ? 4'd10 : m_log2;
    assign mwin    = 11'd1 << ml;
    assign win_end = (timer == mwin - 1'b1);
    assign count   = cnt - cnt_start;       // modulo 2^W
    assign diff    = $signed({3'b000, count}) - $signed({4'b0000, mwin});
    assign s       = $signed({sigma[13], sigma}) + diff;

    function automatic logic in_range(input logic signed [14:0] v, input int lim);
        return (v <= lim) && (v >= -lim);
    endfunction

    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin
            timer <= '0; cnt_start <= '0; good <= '0; primed <= 1'b0;
            lock <= 1'b0; no_clock <= 1'b0; sigma <= '0;
        end else if (!en) begin
            timer <= '0; cnt_start <= cnt; good <= '0; primed <= 1'b0;
            lock <= 1'b0; no_clock <= 1'b0; sigma <= '0;
        end else if (!win_end) begin
            timer <= timer + 1'b1;
        end else begin
            timer     <= '0;
            cnt_start <= cnt;
            if (count == '0) begin                   // no clock: nothing to judge
                no_clock <= 1'b1;
                lock <= 1'b0; good <= '0; sigma <= '0;
            end else if (!primed) begin              // the release window: not judged
                no_clock <= 1'b0; primed <= 1'b1;
            end else if (lock) begin
                no_clock <= 1'b0;
                if (in_range(s, 2)) sigma <= s[13:0];
                else begin                           // slipped: loss of lock
                    lock <= 1'b0; good <= '0; sigma <= '0;
                end
            end else begin
                no_clock <= 1'b0;
                if (in_range(s, 1)) begin
                    sigma <= s[13:0];
                    if (good == NGOOD - 1) lock <= 1'b1;
                    else                   good <= good + 1'b1;
                end else begin                       // still settling: start the run again
                    sigma <= '0; good <= '0;
                end
            end
        end
    end

endmodule
