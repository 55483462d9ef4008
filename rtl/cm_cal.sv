// cm_cal: the common-mode resonance calibration (refclk domain, loop closed; DR-9, RP-3).
//
// The front end turns the drains' common-mode second harmonic into vpd; the comparator trips
// when vpd > vdac. First the gain pick (RP-3: A_H2 spreads x14 over the corners, more than one
// gain of cal_pga spans): at CM code 16, where band search and lock were found, with the DAC at
// the pick level PICK_DAC, gain codes 3, 2, 1, 0 are strobed in turn, one step each, and the
// first without a trip is kept on `gain` (cal_pga's g1 g0) for the sweep. So vpd at code 16 sits
// below the pick level at the highest gain that allows it, and the peak of the sweep, a few
// percent of A_H2 higher, stays under the DAC's full scale (benches/calfe.py pick_gain is the
// same rule in Python). When every gain trips, gain 0 is kept and the sweep goes on: a code-16
// vpd between the pick level and full scale still calibrates, and one above full scale ends in
// the sweep's own saturated exit at the top level, so no error of its own is raised (the
// architecture names three exits, none for the pick).
// Then the sweep. The DAC starts at the top (63), above every vpd, and steps down one LSB at a
// time; at each DAC level every CM code is tried once, so the first code to trip is the one
// with the largest vpd, the CM resonance nearest 2*f0 (specification, release 0.2):
//   * the sweep is a serpentine (0..31 at the top level, 31..0 at the next, ...), so the CM code
//     never jumps 31 -> 0 under the closed loop;
//   * one code a step of 16 refclk cycles (102.4 ns): the code changes at phase 0, the loop and
//     the front end settle (<= 50 ns, architecture), cal_clk rises at phase 12 and strobes the
//     comparator, whose trip is read at phase 15 after two synchronising flops;
//   * the first trip ends the search and its code is kept.
// Exits that keep code 16 (mid-range, where band search and lock were found) and raise an error:
//   sat    a trip at the top DAC level: vpd above the DAC's full scale, the order of the codes
//          unknown (RP-3's cold-corner failure);
//   notrip no trip down to DAC level 0 (a dead front end): 64 * 32 steps, 210 us;
//   lost   lock falls during calibration: the sweep stops at once, whatever code it is on.
// The front end's enable is bit 2 of the state register itself (cal_en = state[2]), so no
// other condition can leave it on: it is on in SETTLE, PICK and SWEEP and off otherwise.
// SETTLE gives the enabled front end TFE = 64 refclk cycles (410 ns) before the pick's first
// strobe, so a stale resample latch is never read, and again before the sweep's first strobe,
// after the CM code's jump 16 -> 0 and the DAC's 48 -> 63 (the loop's 76 ns time constant).
// Time: 2 x 410 ns + 4 x 102.4 ns before the sweep; worst case 211.3 us in all.

`timescale 1ps / 1ps

module cm_cal #(
    parameter int TFE = 64,         // front-end settling after enable, refclk cycles
    parameter logic [5:0] PICK_DAC = 6'd48  // the gain pick's level: 0.60 V tt, 0.56 ss_hot, 0.65
                                            // ff_cold, ~0.11 V under full scale (CI run of f2a9ae0,
                                            // model/tables/vpd_*.csv); benches/calfe.py PICK_LEVEL
) (
    input  logic       refclk,
    input  logic       rst,         // asynchronous, active high
    input  logic       clr,         // synchronous: back to IDLE, code 16, errors cleared
    input  logic       start,       // one-cycle pulse, with the loop locked
    input  logic       lock,        // lock_det's lock
    input  logic       trip,        // comparator output (resampled on cal_clk)
    output logic [4:0] cm,          // CM code: under trial, kept, or 16
    output logic [5:0] dac,         // DAC level
    output logic [1:0] gain,        // cal_pga's gain code (g1 g0): picked, or 3 before a pick
    output logic       cal_en,      // front end enable
    output logic       cal_clk,     // comparator clock, refclk / 16 during the sweep
    output logic       busy,
    output logic       done,        // one-cycle pulse at any exit
    output logic       err_sat,     // held until the next start
    output logic       err_notrip,
    output logic       err_lost
);

    // State encoding: bit 2 is the front end's enable.
    typedef enum logic [2:0] {IDLE = 3'b000, SETTLE = 3'b100, SWEEP = 3'b101, PICK = 3'b110} state_t;
    state_t     state;
    logic [6:0] timer;
    logic [3:0] ph;                 // phase within a step
    logic [4:0] nstep;              // steps done at this DAC level
    logic       up;                 // sweep direction at this level
    logic       picked;             // the gain pick is done: SETTLE leads to SWEEP
    logic       trip_s1, trip_s2;

    assign cal_en = state[2];
    assign busy   = state[2];

    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin
            trip_s1 <= 1'b0; trip_s2 <= 1'b0;
        end else begin
            trip_s1 <= trip;
            trip_s2 <= trip_s1;
        end
    end

    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin
            state <= IDLE; timer <= '0; ph <= '0; nstep <= '0; up <= 1'b1; picked <= 1'b0;
            cm <= 5'd16; dac <= 6'd63; gain <= 2'd3; cal_clk <= 1'b0; done <= 1'b0;
            err_sat <= 1'b0; err_notrip <= 1'b0; err_lost <= 1'b0;
        end else begin
            done <= 1'b0;
            cal_clk <= (state == SWEEP || state == PICK) && (ph >= 4'd11) && (ph <= 4'd14);   // high in phases 12..15
            if (clr) begin                                    // the sequence starts over
                state <= IDLE; cm <= 5'd16; dac <= 6'd63; gain <= 2'd3; cal_clk <= 1'b0;
                err_sat <= 1'b0; err_notrip <= 1'b0; err_lost <= 1'b0;
            end else if (state != IDLE && !lock) begin                 // loss of lock: stop at once
                err_lost <= 1'b1; cm <= 5'd16; done <= 1'b1; state <= IDLE; cal_clk <= 1'b0;
            end else begin
                case (state)
                IDLE: if (start) begin                        // the pick first, at code 16
                    err_sat <= 1'b0; err_notrip <= 1'b0; err_lost <= 1'b0;
                    cm <= 5'd16; dac <= PICK_DAC; gain <= 2'd3; picked <= 1'b0; ph <= '0;
                    timer <= '0; state <= SETTLE;
                end
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == TFE - 1) begin
                        if (picked) state <= SWEEP;
                        else        state <= PICK;
                    end
                end
                PICK: begin                                   // one step a gain: 3, 2, 1, 0
                    ph <= ph + 1'b1;
                    if (ph == 4'd15) begin
                        if (trip_s2 && gain != 2'd0) begin
                            gain <= gain - 1'b1;
                        end else begin                        // no trip (or gain 0): keep it
                            picked <= 1'b1; cm <= 5'd0; dac <= 6'd63; up <= 1'b1; nstep <= '0;
                            timer <= '0; state <= SETTLE;
                        end
                    end
                end
                SWEEP: begin
                    ph <= ph + 1'b1;
                    if (ph == 4'd15) begin
                        if (trip_s2) begin                    // first trip
                            if (dac == 6'd63) begin
                                err_sat <= 1'b1; cm <= 5'd16;
                            end
                            done <= 1'b1; state <= IDLE;
                        end else if (nstep == 5'd31) begin    // every code tried: DAC - 1
                            if (dac == 6'd0) begin
                                err_notrip <= 1'b1; cm <= 5'd16;
                                done <= 1'b1; state <= IDLE;
                            end else begin
                                dac <= dac - 1'b1; up <= ~up; nstep <= '0;
                            end
                        end else begin
                            nstep <= nstep + 1'b1;
                            cm <= up ? cm + 1'b1 : cm - 1'b1;
                        end
                    end
                end
                default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
