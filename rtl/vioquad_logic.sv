// vioquad_logic: Vioquad's logic, the refclk-domain control and the div-domain MASH tied
// together (architecture, "Logic").
//
//   div domain:    mash111 -> mmd_ctrl -> p[3:0] (the MMD latches p inside); div_count
//   refclk domain: regs, seq, band_search, lock_det, cm_cal
// Crossings:
//   * div edges -> refclk: div_count's Gray word through two flops (DR-8);
//   * ratio and mode -> div: regs' active copy changes only on seq's ratio_load, inside the
//     MASH reset, and the reset leaves the div domain through two div flops, so the words are
//     still for two div edges before the MASH reads them;
//   * vddo_rdy and trip: two refclk flops each (in seq and cm_cal);
//   * the MASH reset: a refclk flop (never a decode that could glitch) sets the div-domain
//     reset asynchronously; it is let go on div.
// Outputs to the analog side (hold, restart, hdr_en, dm, cm, dac, cal_gain, cal_en, cal_clk, icp_trim) come
// straight from flops, except cal_en, which is cm_cal's state bit 2 itself.

`timescale 1ps / 1ps

module vioquad_logic (
    input  logic        refclk,     // 156.25 MHz reference
    input  logic        rst_n,      // asynchronous reset, active low
    // register port (refclk domain)
    input  logic        psel, penable, pwrite,
    input  logic [4:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    output logic        lock,
    output logic        ready,
    // divider
    input  logic        div,        // MMD output (the last cell's mod-out)
    output logic [3:0]  p,          // MMD modulus control, divide by 16 + p
    output logic        restart,    // MMD chain held while high
    output logic        pfd_rst,    // PFD held in reset while high (falls half a cycle before restart)
    // oscillator and pump
    output logic        hold,       // pump holds vctrl at vmid
    output logic [4:0]  dm,         // DM (band) code
    output logic [4:0]  cm,         // CM code
    output logic [1:0]  icp_trim,   // pump current trim
    output logic        hdr_en,     // oscillator header enable (after the bias settles)
    input  logic        vddo_rdy,   // header's vddo-ready
    // calibration front end
    output logic [5:0]  dac,
    output logic [1:0]  cal_gain,   // cal_pga's gain code g1 g0 (cm_cal's pick)
    output logic        cal_en,
    output logic        cal_clk,
    input  logic        trip
);

    // ---- resets ----
    logic rst_s1, rst_ref;          // refclk reset: asserted at once, let go on refclk
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin rst_s1 <= 1'b1; rst_ref <= 1'b1; end
        else        begin rst_s1 <= 1'b0; rst_ref <= rst_s1; end
    end

    logic seq_mash_rst, mash_req;   // MASH reset request, from a flop
    always_ff @(posedge refclk or posedge rst_ref) begin
        if (rst_ref) mash_req <= 1'b1;
        else         mash_req <= seq_mash_rst;
    end

    logic mr_s1, rst_mash;          // div-domain MASH reset
    always_ff @(posedge div or posedge mash_req) begin
        if (mash_req) begin mr_s1 <= 1'b1; rst_mash <= 1'b1; end
        else          begin mr_s1 <= 1'b0; rst_mash <= mr_s1; end
    end

    logic pr_s1, rst_div;           // div-domain power-on reset (div_count)
    always_ff @(posedge div or posedge rst_ref) begin
        if (rst_ref) begin pr_s1 <= 1'b1; rst_div <= 1'b1; end
        else         begin pr_s1 <= 1'b0; rst_div <= pr_s1; end
    end

    // ---- registers ----
    logic        rerun, ratio_load, int_mode, dm_ovr_en, cm_ovr_en;
    logic [4:0]  n_int, dm_ovr, cm_ovr;
    logic [23:0] frac;
    logic [3:0]  lock_m_log2, seq_state;
    logic signed [3:0] k_rel;       // release preset (regs 19), to mmd_ctrl
    logic        no_clock, bs_busy, bs_done, bs_noclk, cal_busy, cal_done;
    logic        err_sat, err_notrip, err_lost, err_lock_to, err_noclk, err_relock;
    logic        clr, bs_start, cal_start, ld_en, cm_kept;
    logic signed [13:0] sigma;
    logic [11:0] cnt, bandcnt;
    logic [4:0]  bs_dm, cal_cm;

    logic restart_r, hold_r;        // seq's restart and hold, on refclk's rising edge

    regs u_regs (
        .refclk, .rst(rst_ref), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .rerun, .ratio_load, .n_int, .frac, .int_mode, .dm_ovr_en, .cm_ovr_en, .dm_ovr, .cm_ovr,
        .icp_trim, .lock_m_log2, .k_rel,
        .st_lock(lock), .st_ready(ready), .st_cal_en(cal_en), .st_hold(hold_r), .st_restart(restart_r),
        .st_dm(dm), .st_cm(cm), .st_dac(dac), .st_gain(cal_gain), .st_state(seq_state),
        .st_err({err_lost, err_notrip, err_sat, err_relock, err_lock_to, err_noclk, bs_noclk}),
        .st_sigma(sigma), .st_bandcnt(bandcnt));

    // ---- div domain ----
    logic signed [3:0] y;
    mash111  u_mash (.div, .rst(rst_mash), .int_mode, .frac, .y);
    mmd_ctrl u_mmd  (.div, .rst(rst_mash), .restart(restart_r), .k_rel, .n_int, .y, .p);
    div_count u_cnt (.div, .rst_div, .refclk, .rst_ref, .cnt);

    // ---- refclk domain ----
    seq u_seq (
        .refclk, .rst(rst_ref), .rerun, .vddo_rdy, .dm_ovr(dm_ovr_en), .cm_ovr(cm_ovr_en),
        .bs_done, .bs_noclk, .lock, .no_clock, .cal_done,
        .mash_rst(seq_mash_rst), .ratio_load, .restart(restart_r), .hold(hold_r), .hdr_en, .clr, .bs_start, .cal_start,
        .ld_en, .cm_kept, .ready, .state_o(seq_state),
        .err_lock_to, .err_noclk, .err_relock);

    // The release. The PFD's reset goes half a reference cycle before the MMD's restart and the
    // pump's hold: restart falls on a rising refclk edge, and the divider's first edge follows K
    // input cycles later (3.0-5.9 over the corners, benches/mmd.py restart_cycles), 0.8-1.5 ns,
    // beside the lock offset the bleed sets (0.94-0.98 ns, benches/pump.py). The PFD, out of reset
    // already, takes that same rising edge as its first reference edge, so the loop starts nearly
    // aligned (note "loop: the MMD's restart aligns the loop only if its latency is about N input cycles"); held in reset through band search it never
    // sees the reference alone. seq's restart_r falls on edge k-1; pfd_rst follows on the falling
    // edge after it, restart and hold on edge k.
    always_ff @(negedge refclk or posedge rst_ref) begin
        if (rst_ref) pfd_rst <= 1'b1;
        else         pfd_rst <= restart_r;
    end
    logic hold_h;
    always_ff @(negedge refclk or posedge rst_ref) begin
        if (rst_ref) hold_h <= 1'b1;
        else         hold_h <= hold_r;
    end
    always_ff @(posedge refclk or posedge rst_ref) begin
        if (rst_ref) begin
            restart <= 1'b1; hold <= 1'b1;
        end else begin
            restart <= pfd_rst; hold <= hold_h;
        end
    end

    band_search u_bs (
        .refclk, .rst(rst_ref), .clr, .start(bs_start), .cnt, .dm(bs_dm), .busy(bs_busy),
        .done(bs_done), .noclk(bs_noclk), .count_last(bandcnt));

    lock_det u_ld (
        .refclk, .rst(rst_ref), .en(ld_en), .m_log2(lock_m_log2), .cnt, .lock, .no_clock, .sigma);

    cm_cal u_cal (
        .refclk, .rst(rst_ref), .clr, .start(cal_start), .lock, .trip, .cm(cal_cm), .dac, .gain(cal_gain),
        .cal_en, .cal_clk, .busy(cal_busy), .done(cal_done),
        .err_sat, .err_notrip, .err_lost);

    // Codes to the banks, from flops: override, else the search's and calibration's own.
    always_ff @(posedge refclk or posedge rst_ref) begin
        if (rst_ref) begin
            dm <= 5'd16; cm <= 5'd16;
        end else begin
            dm <= dm_ovr_en ? dm_ovr : bs_dm;
            cm <= cm_ovr_en ? cm_ovr : (cm_kept ? cal_cm : 5'd16);
        end
    end

endmodule
