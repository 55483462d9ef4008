// regs: the register block on an APB-like port (refclk domain).
//
// A write takes effect in the access phase (psel & penable & pwrite); prdata follows paddr at
// once (reads have no side effects). Map (addresses in hex, reset values in brackets):
//   00 N_INT     [4:0]  integer part of the ratio, 16..31            [26]
//   01 FRAC0     [7:0]  fraction bits 7..0                           [0]
//   02 FRAC1     [7:0]  fraction bits 15..8                          [0]
//   03 FRAC2     [7:0]  fraction bits 23..16 (F = frac / 2^24)       [0]
//   04 MODE      [0]    1: integer mode (MASH output 0)              [1]
//   05 DM_OVR    [7] on, [4:0] DM code used instead of band search   [0]
//   06 CM_OVR    [7] on, [4:0] CM code used instead of calibration   [0]
//   07 ICP_TRIM  [1:0]  pump current trim                            [0]
//   08 LOCK_M    [3:0]  log2 of the lock window M (4..10)            [8: M = 256]
//   09 CTRL      [0]    write 1: re-run the whole sequence (self-clearing; reads 0)
//   10 STATUS    [0] lock [1] ready [2] cal_en [3] hold [4] restart
//   11 DM        [4:0]  DM code in use
//   12 CM        [4:0]  CM code in use
//   13 DAC       [5:0]  calibration DAC level (the level of the trip once calibrated)
//   14 STATE     [3:0]  sequencer state (seq: 0 reset .. 7 ready, 8 fail)
//   15 ERRORS    [0] band search: no clock  [1] lock wait: no clock  [2] lock time-out
//                [3] lock lost twice  [4] calibration saturated  [5] no trip  [6] lock lost
//                during calibration
//   16 SIGMA     lock_det's Sigma(count - M), two's complement, saturated to -128..127
//   17 BANDCNT0  band search's last window count, bits 7..0
//   18 BANDCNT1  bits 11..8
//   19 REL_K     [3:0]  release preset k, two's complement -8..+7: the divider's first period after
//                       the release is k oscillator cycles short (mmd_ctrl); set from band search's
//                       residue and the loop's gain                 [0]
//   1A GAIN      [1:0]  cal_pga's gain code, picked by cm_cal at CM code 16 before the sweep
//                       (3 until a calibration has picked one)
// A write of N_INT, FRAC0..2, MODE or CTRL[0] pulses rerun: the sequencer drops ready and
// starts over (DR-9). The written ratio and mode go to the div domain only through the active
// copy, which is loaded on seq's ratio_load while the MASH is held in reset, so mash111 and
// mmd_ctrl never see a word change under their clock.

`timescale 1ps / 1ps

module regs (
    input  logic        refclk,
    input  logic        rst,            // asynchronous, active high
    input  logic        psel, penable, pwrite,
    input  logic [4:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    // to the logic
    output logic        rerun,          // one-cycle pulse
    input  logic        ratio_load,     // from seq, with the MASH in reset
    output logic [4:0]  n_int,          // active copy (div domain reads it)
    output logic [23:0] frac,
    output logic        int_mode,
    output logic        dm_ovr_en, cm_ovr_en,
    output logic [4:0]  dm_ovr, cm_ovr,
    output logic [1:0]  icp_trim,
    output logic [3:0]  lock_m_log2,
    output logic signed [3:0] k_rel,
    // status
    input  logic        st_lock, st_ready, st_cal_en, st_hold, st_restart,
    input  logic [4:0]  st_dm, st_cm,
    input  logic [5:0]  st_dac,
    input  logic [1:0]  st_gain,
    input  logic [3:0]  st_state,
    input  logic [6:0]  st_err,
    input  logic signed [13:0] st_sigma,
    input  logic [11:0] st_bandcnt
);

    logic [4:0]  n_int_w;               // written copies
    logic [23:0] frac_w;
    logic        mode_w;
    logic        wr;
    logic [7:0]  sigma8;
    logic [7:0]  frac0, frac1, frac2, bcnt0, bcnt1, k_rel8;   // byte views for the read mux
    assign {frac2, frac1, frac0} = frac_w;
    assign bcnt0 = st_bandcnt[7:0];
    assign bcnt1 = {4'b0, st_bandcnt[11:8]};
    assign k_rel8 = {{4{k_rel[3]}}, k_rel};

    assign wr = psel & penable & pwrite;

    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin
            n_int_w <= 5'd26; frac_w <= '0; mode_w <= 1'b1;
            dm_ovr_en <= 1'b0; dm_ovr <= 5'd16; cm_ovr_en <= 1'b0; cm_ovr <= 5'd16;
            icp_trim <= 2'd0; lock_m_log2 <= 4'd8; k_rel <= 4'sd0; rerun <= 1'b0;
        end else begin
            rerun <= 1'b0;
            if (wr) begin
                case (paddr)
                5'h00: begin n_int_w       <= pwdata[4:0]; rerun <= 1'b1; end
                5'h01: begin frac_w[7:0]   <= pwdata;      rerun <= 1'b1; end
                5'h02: begin frac_w[15:8]  <= pwdata;      rerun <= 1'b1; end
                5'h03: begin frac_w[23:16] <= pwdata;      rerun <= 1'b1; end
                5'h04: begin mode_w        <= pwdata[0];   rerun <= 1'b1; end
                5'h05: begin dm_ovr_en <= pwdata[7]; dm_ovr <= pwdata[4:0]; end
                5'h06: begin cm_ovr_en <= pwdata[7]; cm_ovr <= pwdata[4:0]; end
                5'h07: icp_trim    <= pwdata[1:0];
                5'h08: lock_m_log2 <= pwdata[3:0];
                5'h09: rerun       <= pwdata[0];
                5'h19: k_rel       <= pwdata[3:0];
                default: ;
                endcase
            end
        end
    end

    // Active copy: loaded only on ratio_load (MASH in reset).
    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin
            n_int <= 5'd26; frac <= '0; int_mode <= 1'b1;
        end else if (ratio_load) begin
            n_int <= n_int_w; frac <= frac_w; int_mode <= mode_w;
        end
    end

    assign sigma8 = (st_sigma > 14'sd127)  ? 8'sd127  :
                    (st_sigma < -14'sd128) ? -8'sd128 : st_sigma[7:0];

    always_comb begin
        case (paddr)
        5'h00:   prdata = {3'b000, n_int_w};
        5'h01:   prdata = frac0;
        5'h02:   prdata = frac1;
        5'h03:   prdata = frac2;
        5'h04:   prdata = {7'b0, mode_w};
        5'h05:   prdata = {dm_ovr_en, 2'b00, dm_ovr};
        5'h06:   prdata = {cm_ovr_en, 2'b00, cm_ovr};
        5'h07:   prdata = {6'b0, icp_trim};
        5'h08:   prdata = {4'b0, lock_m_log2};
        5'h10:   prdata = {3'b000, st_restart, st_hold, st_cal_en, st_ready, st_lock};
        5'h11:   prdata = {3'b000, st_dm};
        5'h12:   prdata = {3'b000, st_cm};
        5'h13:   prdata = {2'b00, st_dac};
        5'h14:   prdata = {4'b0, st_state};
        5'h15:   prdata = {1'b0, st_err};
        5'h16:   prdata = sigma8;
        5'h17:   prdata = bcnt0;
        5'h18:   prdata = bcnt1;
        5'h19:   prdata = k_rel8;
        5'h1A:   prdata = {6'b0, st_gain};
        default: prdata = 8'h00;
        endcase
    end

endmodule
