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
//   * the first trip, at DAC level L_top, ends the sweep.
// Then the climb (release 0.2, R3-4): on the class-D core A_H2 has a broad flat top (tt 90.47-90.64
// mV over codes 15-26, the CI run of 1609c93), a tenth of an LSB, so the first trip lands anywhere
// on it (codes 31 / 25 / 31 at tt / ss_hot / ff_cold, the serpentine's direction decides), while
// L(1 MHz) is lowest at the low end of the CM range (codes 1 / 2 / 0): the flicker upconversion
// grows with the CM capacitance (K_vg -37 MHz/V at code 0 to -390 at code 31, tt). So the DAC goes
// BACKOFF levels below L_top, the CM code to 0, the front end settles TFE cycles as after the pick,
// and the codes are tried upward 0..31, one a step (the sweep's step and strobe); the first code
// that trips there is kept, with the DAC on L_top - BACKOFF: the smallest CM capacitance whose vpd
// lies within BACKOFF LSB of the peak's, the low edge of A_H2's plateau (codes 2 / 0 / 1 on the
// tables of that run, L(1 MHz) 0.12 / 0.15 / 0.44 dB above the lowest). If no code trips through
// 31, the first trip's code is kept with the DAC back on L_top (see CLIMB). A first trip at
// L_top < BACKOFF keeps its code at once.
// Exits that keep code 16 (mid-range, where band search and lock were found) and raise an error:
//   sat    a trip at the top DAC level: vpd above the DAC's full scale, the order of the codes
//          unknown (RP-3's cold-corner failure);
//   notrip no trip down to DAC level 0 (a dead front end): 64 * 32 steps, 210 us;
//   lost   lock falls during calibration: the sweep stops at once, whatever code it is on.
// The front end's enable is bit 2 of the state register itself (cal_en = state[2]), so no
// other condition can leave it on: it is on in SETTLE, PICK, SWEEP and CLIMB and off otherwise.
// SETTLE gives the enabled front end TFE = 64 refclk cycles (410 ns) before the pick's first
// strobe, so a stale resample latch is never read, and again before the sweep's first strobe,
// after the CM code's jump 16 -> 0 and the DAC's 48 -> 63 (the loop's 76 ns time constant).
// SETTLE runs a third time before the climb: the CM code jumps L_top's code -> 0 and the DAC drops.
// Time: 2 x 410 ns + 4 x 102.4 ns before the sweep; the climb adds TFE + 32 steps (3.69 us) to a
// sweep that trips. Worst case 211.4 us in all: a first trip at DAC level 1 on its last code
// (63 x 32 steps), then the climb; the no-trip exit (64 x 32 steps) ends at 210.9 us.

`timescale 1ps / 1ps

module cm_cal #(
    parameter int TFE = 64,         // front-end settling after enable, refclk cycles
    // The climb's level below the first trip's. vpd per A_H2 at the picked gain is 5.1 (tt, gain 3),
    // 1.7 (ss_hot, gain 3) and 4.3 mV/mV (ff_cold, gain 2) against a DAC step of 7.9 / 7.4 / 8.7 mV
    // (CI run of 1609c93): one LSB is 1.5 / 4.2 / 2.0 mV of A_H2 (0.15 / 0.60 / 0.15 dB), nine times
    // the plateau's 0.17 mV at tt. One LSB back reaches the plateau's low edge and keeps the CM
    // resonance near 2*f0; two would reach code 0 at every corner, whatever its A_H2 (tt's code 0
    // lies 3.6 mV, 0.35 dB, under the peak), and the climb would stop reading the resonance.
    parameter logic [5:0] BACKOFF = 6'd1,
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
    output logic       cal_clk,     // comparator clock, refclk / 16 in the pick, sweep and climb
    output logic       busy,
    output logic       done,        // one-cycle pulse at any exit
    output logic       err_sat,     // held until the next start
    output logic       err_notrip,
    output logic       err_lost
);

    // State encoding: bit 2 is the front end's enable.
    typedef enum logic [2:0] {IDLE = 3'b000, SETTLE = 3'b100, SWEEP = 3'b101, PICK = 3'b110,
                              CLIMB = 3'b111} state_t;
    state_t     state;
    logic [6:0] timer;
    logic [3:0] ph;                 // phase within a step
    logic [4:0] nstep;              // steps done at this DAC level
    logic       up;                 // sweep direction at this level
    logic       picked;             // the gain pick is done: SETTLE leads to SWEEP
    logic       climb;              // the sweep has tripped: SETTLE leads to CLIMB
    logic [4:0] first_cm;           // the sweep's first trip, kept if the climb finds no trip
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
            climb <= 1'b0; first_cm <= 5'd16;
            cm <= 5'd16; dac <= 6'd63; gain <= 2'd3; cal_clk <= 1'b0; done <= 1'b0;
            err_sat <= 1'b0; err_notrip <= 1'b0; err_lost <= 1'b0;
        end else begin
            done <= 1'b0;
            cal_clk <= (state == SWEEP || state == PICK || state == CLIMB)
                       && (ph >= 4'd11) && (ph <= 4'd14);                    // high in phases 12..15
            if (clr) begin                                    // the sequence starts over
                state <= IDLE; cm <= 5'd16; dac <= 6'd63; gain <= 2'd3; cal_clk <= 1'b0;
                err_sat <= 1'b0; err_notrip <= 1'b0; err_lost <= 1'b0;
            end else if (state != IDLE && !lock) begin                 // loss of lock: stop at once
                err_lost <= 1'b1; cm <= 5'd16; done <= 1'b1; state <= IDLE; cal_clk <= 1'b0;
            end else begin
                case (state)
                IDLE: if (start) begin                        // the pick first, at code 16
                    err_sat <= 1'b0; err_notrip <= 1'b0; err_lost <= 1'b0;
                    cm <= 5'd16; dac <= PICK_DAC; gain <= 2'd3; picked <= 1'b0; climb <= 1'b0; ph <= '0;
                    timer <= '0; state <= SETTLE;
                end
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == TFE - 1) begin
                        if (climb)       state <= CLIMB;
                        else if (picked) state <= SWEEP;
                        else             state <= PICK;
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
                        if (trip_s2) begin                    // first trip, at L_top = dac
                            if (dac == 6'd63) begin
                                err_sat <= 1'b1; cm <= 5'd16;
                                done <= 1'b1; state <= IDLE;
                            end else if (dac >= BACKOFF) begin    // the climb from code 0
                                first_cm <= cm; climb <= 1'b1;
                                dac <= dac - BACKOFF; cm <= 5'd0;
                                timer <= '0; state <= SETTLE;
                            end else begin                    // no level below: keep it
                                done <= 1'b1; state <= IDLE;
                            end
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
                CLIMB: begin                                  // one step a code: 0, 1, ..., 31
                    ph <= ph + 1'b1;
                    if (ph == 4'd15) begin
                        if (trip_s2) begin                    // the plateau's low edge: kept
                            done <= 1'b1; state <= IDLE;
                        end else if (cm == 5'd31) begin
                            // No code trips BACKOFF levels under L_top, yet one tripped at L_top:
                            // that trip was the comparator's noise (or a kick) on a vpd at least
                            // BACKOFF LSB under it. The first trip's code is the only ranking
                            // left; it is kept with the DAC back on L_top, as the sweep alone
                            // would keep it (no error: the architecture names three exits).
                            cm <= first_cm; dac <= dac + BACKOFF;
                            done <= 1'b1; state <= IDLE;
                        end else begin
                            cm <= cm + 1'b1;
                        end
                    end
                end
                default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
