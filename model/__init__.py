"""Vioquad's loop model: a sampled (z-domain) charge-pump PLL fitted to the benches' measurements.

    loop.py        the filter's network, oscillator and divider; the pump as one charge a reference
                   cycle. loop_gain / closed_loop (s), loop_gain_z / closed_loop_z (z), open_loop_ss,
                   closed_loop_ss, open_loop_z (python-control), bw_3db_hz, phase_margin_deg,
                   crossover_hz, with_gain, sweep (min/max BW and min PM over (Icp*R1, Kvco, N) points)
    mash.py        rtl/mash111.sv bit-true (LFSR dither and all): mash111, frac_word, divider_phase
    timedomain.py  the sampled loop run in time through the pump's charge-versus-timing curve
                   (PumpCurve): run, observe_state (the loop's state from the edges before a step),
                   step_response, step_err_pct (row step_agreement), mash_run, phase_psd, frac_spur
    noise.py       phase noise by source through the closed loop, jitter_by_source, osc_pn_dbc,
                   resistor_fm_pn_dbc, fom_db
    plant.py       (the logic helper's) a behavioural plant for the logic bench

Parameters come in as dicts in SI units, filled by benches/model_bench.py from measurements; the
model holds no circuit figure of its own, only physical constants.
"""
