// cm_cal: the common-mode resonance calibration (refclk domain, loop closed; DR-9, RP-3).
//
// The front end turns the drains' common-mode second harmonic into vpd; the comparator trips
// when vpd > vdac. The DAC starts at the top (63), above every vpd, and steps down one LSB at a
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
// other condition can leave it on: it is on in SETTLE and SWEEP and off otherwise.
// SETTLE gives the enabled front end TFE = 64 refclk cycles (410 ns) before the first strobe,
// so a stale resample latch is never read.

`timescale 1ps / 1ps

module cm_cal #(
    parameter int TFE = 64          // front-end settling after enable, refclk cycles
) (
    input  logic       refclk,
    input  logic       rst,         // asynchronous, active high
    input  logic       clr,         // synchronous: back to IDLE, code 16, errors cleared
    input  logic       start,       // one-cycle pulse, with the loop locked
    input  logic       lock,        // lock_det's lock
    input  logic       trip,        // comparator output (resampled on cal_clk)
    output logic [4:0] cm,          // CM code: under trial, kept, or 16
    output logic [5:0] dac,         // DAC level
    output logic       cal_en,      // front end enable
    output logic       cal_clk,     // comparator clock, refclk / 16 during the sweep
    output logic       busy,
    output logic       done,        // one-cycle pulse at any exit
    output logic       err_sat,     // held until the next start
    output logic       err_notrip,
    output logic       err_lost
);

    // State encoding: bit 2 is the front end's enable.
    typedef enum logic [2:0] {IDLE = 3'b000, SETTLE = 3'b100, SWEEP = 3'b101} state_t;
    state_t     state;
    logic [6:0] timer;
    logic [3:0] ph;                 // phase within a step
    logic [4:0] nstep;              // steps done at this DAC level
    logic       up;                 // sweep direction at this level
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
            state <= IDLE; timer <= '0; ph <= '0; nstep <= '0; up <= 1'b1;
            cm <= 5'd16; dac <= 6'd63; cal_clk <= 1'b0; done <= 1'b0;
            err_sat <= 1'b0; err_notrip <= 1'b0; err_lost <= 1'b0;
        end else begin
            done <= 1'b0;
            cal_clk <= (state == SWEEP) && (ph >= 4'd11) && (ph <= 4'd14);   // high in phases 12..15
            if (clr) begin                                    // the sequence starts over
                state <= IDLE; cm <= 5'd16; dac <= 6'd63; cal_clk <= 1'b0;
                err_sat <= 1'b0; err_notrip <= 1'b0; err_lost <= 1'b0;
            end else if (state != IDLE && !lock) begin                 // loss of lock: stop at once
                err_lost <= 1'b1; cm <= 5'd16; done <= 1'b1; state <= IDLE; cal_clk <= 1'b0;
            end else begin
                case (state)
                IDLE: if (start) begin
                    err_sat <= 1'b0; err_notrip <= 1'b0; err_lost <= 1'b0;
                    cm <= 5'd0; dac <= 6'd63; up <= 1'b1; nstep <= '0; ph <= '0;
                    timer <= '0; state <= SETTLE;
                end
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == TFE - 1) state <= SWEEP;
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
