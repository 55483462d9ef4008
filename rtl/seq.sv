// seq: the start-up sequencer (refclk domain; architecture, "Oscillator and calibration").
//
//   RESET   MASH held in reset while the written ratio and mode are loaded into the div
//           domain's copy (they reach it only here, with the MASH in reset); MMD held (restart)
//   BIAS    2 us for the bias lines to settle (313 refclk cycles)
//   VDDO    the header enabled (hdr_en, on bias that has settled); wait for its vddo-ready
//           (RP-1): a band chosen on a half-charged vddo is a band step off
//   BAND    pump held (vctrl = vmid), MMD running at the target ratio, band_search; the CM code
//           is 16 on the first pass and the kept code on the second. A DM override skips it.
//   RELEASE the MMD held for 2 cycles, then restart and hold are let go on the same refclk
//           edge, so the loop starts phase-aligned (R-10)
//   LOCK    wait for lock_det's lock (time-out TLOCK, 105 us; a window with no div edge fails)
//   CAL     cm_cal with the loop closed (first pass only; a CM override skips it); whatever its
//           exit, the second pass follows: band search again at the code it leaves
//   READY   ready high. A loss of lock re-runs from BAND keeping the CM code, once; a second
//           loss (before or after ready) ends in FAIL.
//   FAIL    pump held, ready low, errors in the status; left only by a re-run.
// A write of N_int, fraction or mode (rerun, from the register block) drops ready and re-runs
// the whole sequence from RESET, clearing the errors and the kept CM code (DR-9: a ratio change
// never keeps a stale code). hdr_en stays on through a re-run (vddo is already there, and the
// wait for vddo-ready then passes at once); only rst_n turns it off.

`timescale 1ps / 1ps

module seq #(
    parameter int TBIAS  = 313,     // 2 us at 6.4 ns
    parameter int TLOCK  = 16384,   // lock time-out, 105 us
    parameter int TMASH  = 4        // MASH reset length in RESET, refclk cycles
) (
    input  logic       refclk,
    input  logic       rst,         // asynchronous, active high (rst_n synchronised)
    input  logic       rerun,       // one-cycle pulse: ratio or mode written
    input  logic       vddo_rdy,    // header's vddo-ready (asynchronous)
    input  logic       dm_ovr,      // DM override on: no band search
    input  logic       cm_ovr,      // CM override on: no calibration
    input  logic       bs_done, bs_noclk,
    input  logic       lock, no_clock,
    input  logic       cal_done,
    output logic       mash_rst,    // MASH and mmd_ctrl in reset (asynchronous in div)
    output logic       ratio_load,  // copy the written ratio and mode into the active copy
    output logic       restart,     // MMD chain held
    output logic       hold,        // pump holds vctrl at vmid
    output logic       hdr_en,      // oscillator header enable
    output logic       clr,         // clears band_search and cm_cal
    output logic       bs_start,
    output logic       cal_start,
    output logic       ld_en,       // lock_det running
    output logic       cm_kept,     // CM code from cm_cal (in CAL and after it; else 16)
    output logic       ready,
    output logic [3:0] state_o,
    output logic       err_lock_to, // no lock within TLOCK
    output logic       err_noclk,   // no div edge in a lock window while waiting for lock
    output logic       err_relock   // lock lost a second time
);

    typedef enum logic [3:0] {
        S_RESET = 4'd0, S_BIAS = 4'd1, S_VDDO = 4'd2, S_BAND = 4'd3, S_RELEASE = 4'd4,
        S_LOCK = 4'd5, S_CAL = 4'd6, S_READY = 4'd7, S_FAIL = 4'd8
    } state_t;

    state_t      state;
    logic [14:0] timer;
    logic        pass;              // 0: before calibration, 1: after
    logic        retried;           // the one re-run after a loss of lock is spent
    logic        entry;             // first cycle in the state
    logic        vr_s1, vr_s2;      // vddo-ready synchroniser

    assign state_o = state;

    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin vr_s1 <= 1'b0; vr_s2 <= 1'b0; end
        else     begin vr_s1 <= vddo_rdy; vr_s2 <= vr_s1; end
    end

    // Outputs decoded from the state and its timer, registered where they leave for the analog.
    always_comb begin
        mash_rst   = (state == S_RESET);
        ratio_load = (state == S_RESET) && (timer == 15'd1);
        clr        = (state == S_RESET);
        bs_start   = (state == S_BAND) && entry && !dm_ovr;
        cal_start  = (state == S_CAL) && entry && !cm_ovr;
        ld_en      = (state == S_LOCK) || (state == S_CAL) || (state == S_READY);
        cm_kept    = pass || (state == S_CAL);
    end

    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin
            state <= S_RESET; timer <= '0; entry <= 1'b1; pass <= 1'b0; retried <= 1'b0;
            restart <= 1'b1; hold <= 1'b1; ready <= 1'b0; hdr_en <= 1'b0;
            err_lock_to <= 1'b0; err_noclk <= 1'b0; err_relock <= 1'b0;
        end else if (rerun) begin
            state <= S_RESET; timer <= '0; entry <= 1'b1; pass <= 1'b0; retried <= 1'b0;
            restart <= 1'b1; hold <= 1'b1; ready <= 1'b0;
            err_lock_to <= 1'b0; err_noclk <= 1'b0; err_relock <= 1'b0;
        end else begin
            entry <= 1'b0;
            timer <= timer + 1'b1;
            case (state)
            S_RESET: if (timer == TMASH - 1) go(S_BIAS);
            S_BIAS:  if (timer == TBIAS - 1) begin hdr_en <= 1'b1; go(S_VDDO); end
            S_VDDO:  if (vr_s2) begin restart <= 1'b0; go(S_BAND); end
            S_BAND:  if (dm_ovr ? !entry : bs_done) begin
                if (!dm_ovr && bs_noclk) go(S_FAIL);
                else begin restart <= 1'b1; go(S_RELEASE); end
            end
            S_RELEASE: if (timer == 15'd1) begin     // restart and hold fall on this edge
                restart <= 1'b0; hold <= 1'b0; go(S_LOCK);
            end
            S_LOCK: begin
                if (lock) begin
                    if (pass || cm_ovr) begin pass <= 1'b1; ready <= 1'b1; go(S_READY); end
                    else go(S_CAL);
                end else if (no_clock) begin
                    err_noclk <= 1'b1; hold <= 1'b1; go(S_FAIL);
                end else if (timer == TLOCK - 1) begin
                    err_lock_to <= 1'b1; hold <= 1'b1; go(S_FAIL);
                end
            end
            S_CAL: if (cal_done || (cm_ovr && !entry)) begin
                pass <= 1'b1; hold <= 1'b1; go(S_BAND);  // band search again at the kept code
            end
            S_READY: if (!lock) begin
                ready <= 1'b0; hold <= 1'b1;
                if (retried) begin err_relock <= 1'b1; go(S_FAIL); end
                else begin retried <= 1'b1; go(S_BAND); end
            end
            default: begin                              // S_FAIL: only a re-run leaves
                hold <= 1'b1; ready <= 1'b0;
            end
            endcase
        end
    end

    task automatic go(input state_t s);
        state <= s; timer <= '0; entry <= 1'b1;
    endtask

endmodule
