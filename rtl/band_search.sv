// band_search: picks the oscillator's DM band for the target ratio (refclk domain).
//
// The sequencer holds the pump (vctrl = vmid) and the CM code, and runs the MASH at the target
// ratio, so the divider's mean period is T_ref exactly when f_vco = (N_int + F) * f_ref. Over a
// window of MB = 1024 refclk cycles the div edges then number MB at the target, whatever the
// ratio; one count is 1/1024 of f_vco (~4 MHz), a tenth of a band step. DM code 0 is the top
// band (fewest capacitors switched in: blocks/vco_core), so f_vco falls as the code rises.
//   1. binary search, MSB first: a trial code with count > MB (still too fast) keeps its bit,
//      which leaves c, the highest code whose band is still above the target at vmid;
//   2. c and c + 1 bracket the target: both are counted again and the nearer to MB is kept
//      (the nearer of two neighbours, design review); c = 31 is kept as it is.
// Each trial code settles for TSET refclk cycles before its window: the oscillator retunes in
// nanoseconds, and div_count's pipeline is two div and two refclk cycles; 32 cycles (205 ns)
// cover both. Seven windows: (1024 + 32) * 7 * 6.4 ns = 47 us.
// A window with no div edge ends the search at once with noclk (the time-out on no clock, DR-8);
// the code then returns to 16, mid-range.

`timescale 1ps / 1ps

module band_search #(
    parameter int W    = 12,        // div_count width
    parameter int MB   = 1024,      // counting window, refclk cycles
    parameter int TSET = 32         // settling before each window, refclk cycles
) (
    input  logic         refclk,
    input  logic         rst,       // asynchronous, active high
    input  logic         clr,       // synchronous: back to IDLE, code 16, noclk cleared
    input  logic         start,     // one-cycle pulse: search from scratch
    input  logic [W-1:0] cnt,       // div_count's count, refclk domain
    output logic [4:0]   dm,        // code under trial; the result once done
    output logic         busy,
    output logic         done,      // one-cycle pulse at the end (success or noclk)
    output logic         noclk,     // the last search ended on a window without div edges
    output logic [W-1:0] count_last // the last window's count, for the status register
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;
    typedef enum logic [1:0] {SAR, NB0, NB1} phase_t;

    state_t       state;
    phase_t       phase;
    logic [10:0]  timer;
    logic [W-1:0] cnt_start, count, cnt0;
    logic [4:0]   c;                // binary-search result so far
    logic [2:0]   bitn;             // bit on trial, 4..0
    logic         fast;             // count > MB: band above the target
    logic [W-1:0] err0, err1;       // |count - MB| of c and c + 1

    assign count = cnt - cnt_start;
    assign fast  = count > W'(MB);
    assign err0  = (cnt0  > W'(MB)) ? cnt0  - W'(MB) : W'(MB) - cnt0;
    assign err1  = (count > W'(MB)) ? count - W'(MB) : W'(MB) - count;
    assign busy  = (state != IDLE);

    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin
            state <= IDLE; phase <= SAR; timer <= '0; cnt_start <= '0; cnt0 <= '0;
            c <= '0; bitn <= 3'd4; dm <= 5'd16; done <= 1'b0; noclk <= 1'b0; count_last <= '0;
        end else begin
            done <= 1'b0;
            if (clr) begin
                state <= IDLE; dm <= 5'd16; noclk <= 1'b0;
            end else case (state)
            IDLE: if (start) begin
                c <= '0; bitn <= 3'd4; phase <= SAR; noclk <= 1'b0;
                dm <= 5'b10000;                         // first trial: MSB alone
                timer <= '0; state <= SETTLE;
            end
            SETTLE: begin
                timer <= timer + 1'b1;
                if (timer == TSET - 1) begin
                    timer <= '0; cnt_start <= cnt; state <= COUNT;
                end
            end
            COUNT: begin
                timer <= timer + 1'b1;
                if (timer == MB - 1) begin
                    timer <= '0;
                    count_last <= count;
                    if (count == '0) begin              // no clock: time out
                        noclk <= 1'b1; dm <= 5'd16; done <= 1'b1; state <= IDLE;
                    end else begin
                        state <= SETTLE;
                        case (phase)
                        SAR: begin
                            if (bitn == 0) begin        // search over: count c itself
                                dm <= fast ? dm : c;
                                c  <= fast ? dm : c;
                                phase <= NB0;
                            end else begin
                                c    <= fast ? dm : c;
                                dm   <= (fast ? dm : c) | (5'd1 << (bitn - 1'b1));
                                bitn <= bitn - 1'b1;
                            end
                        end
                        NB0: begin
                            cnt0 <= count;
                            if (c == 5'd31) begin       // no upper neighbour
                                done <= 1'b1; state <= IDLE;
                            end else begin
                                dm <= c + 1'b1; phase <= NB1;
                            end
                        end
                        default: begin                  // NB1: the nearer of c and c + 1
                            dm <= (err1 < err0) ? c + 1'b1 : c;
                            done <= 1'b1; state <= IDLE;
                        end
                        endcase
                    end
                end
            end
            default: state <= IDLE;
            endcase
        end
    end

endmodule
