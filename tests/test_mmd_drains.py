"""Tests of the mmdd bench's judgement (benches/mmd_drains.py) on synthetic records: a divider that counts
26 passes, one that stops or miscounts fails by the periods it missed, and a dead oscillator is an error."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import mmd_drains as md  # noqa: E402
import spice  # noqa: E402

F = 4.1e9
VDD = 1.14


def record(div_cycles, f=F, step=5e-12, k0=3.25):
    """Drains as antiphase half sines at F; div a pulse rising after each count of DIV_CYCLES (a list of
    oscillator cycles a period, in order; once it runs out, div stays low)."""
    t = np.arange(0, md.T_STOP + step / 2, step)
    la = np.maximum(0, 1.1 * np.sin(2 * np.pi * f * t))
    lb = np.maximum(0, -1.1 * np.sin(2 * np.pi * f * t))
    div = np.zeros_like(t)
    k = k0                                     # oscillator cycles to the first div edge
    for n in div_cycles:
        t_up = k / f
        if t_up > md.T_STOP:
            break
        div[(t >= t_up) & (t < t_up + 8 / f)] = VDD
        k += n
    w = {"la": la, "lb": lb, "div": div, "a0p": 1.0 + 0.2 * np.sin(np.pi * f * t),
         "ck1": VDD * (np.sin(np.pi * f * t) > 0), "i(vddm)": -1e-3 * np.ones_like(t)}
    return t, w


def test_counting_divider_passes():
    t, w = record([26] * 40)
    r = md.judge(t, w, VDD)
    assert r["wrong"] == 0
    assert r["periods"] >= r["n_min"] >= 10
    assert all(abs(c - 26) < 0.03 for c in r["counts"])          # the step-sampled div edge: <= 5 ps
    assert abs(r["f_osc_ghz"] - F / 1e9) < 1e-3
    assert r["mmd_power_mw"] == pytest.approx(1.14, rel=1e-3)


def test_stopped_divider_counts_its_missing_periods():
    # the divider stops at ~140 ns: the periods it owes in 120-200 ns are wrong
    t, w = record([26] * 22)
    r = md.judge(t, w, VDD)
    assert r["periods"] < r["n_min"]
    assert r["wrong"] == r["n_min"] - r["periods"] > 0


def test_dead_divider_fails_every_period():
    t, w = record([])
    r = md.judge(t, w, VDD)
    assert r["periods"] == 0 and r["wrong"] == r["n_min"]


def test_wrong_modulus_is_counted():
    cycles = [26] * 40
    cycles[25] = 25                              # a period inside the window
    t, w = record(cycles)
    r = md.judge(t, w, VDD)
    assert r["wrong"] >= 1
    assert any(abs(c - 25) < 0.03 for c in r["counts"])


def test_div_edge_on_an_oscillator_crossing_is_not_a_miscount():
    # every div edge a hair after or before a rising crossing (the edge sits on one, as at ff_cold, -40 C)
    for k0 in (3.0, 3.0 + 1e-6, 3.0 - 1e-6):
        t, w = record([26] * 40, k0=k0)
        r = md.judge(t, w, VDD)
        assert r["wrong"] == 0, k0


def test_dead_oscillator_is_an_error():
    t, w = record([26] * 40)
    w["la"] = np.zeros_like(t)
    w["lb"] = np.zeros_like(t)
    with pytest.raises(spice.SimError):
        md.judge(t, w, VDD)


def test_deck_wires_every_line_from_cells(tmp_path):
    (tmp_path / "c.spice").write_text("* cells\n")
    d = md.deck(tmp_path / "h.spice", tmp_path / "c.spice", VDD)
    assert f".include {spice.STDCELLS}" in d                 # the kit's cells, which c.spice lacks
    assert "xbias vdd 0 pd ib_cp ib_cml ib_hdr ib_cal vmid bias" in d
    assert "xmmd la lb p3 p2 p1 p0 restart div ib_cml vddm 0 mmd" in d
    assert "ib_cml" in [l for l in d.splitlines() if l.startswith("xq ")][0]
    # p = 10 (1010), DM 10 (01010), CM 16 (10000) from tie cells
    for node, cell in (("p3", "tiehi"), ("p2", "tielo"), ("p1", "tiehi"), ("p0", "tielo"),
                       ("dm3", "tiehi"), ("dm0", "tielo"), ("cm4", "tiehi"), ("cm3", "tielo")):
        assert any(l.split()[1:2] == [node] and l.endswith(f"sg13g2_{cell}") for l in d.splitlines()), node
    assert "iib" not in d and " 20u" not in d             # no ideal bias line
