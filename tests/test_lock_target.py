"""The lock target's plotting step (R-16) on small synthetic bench folders: it draws the plot and
prints the verdict whatever else the bench's rows say, and fails only when the loop did not lock
or the run left no readable record."""
import json
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLOTS = ROOT / "benches" / "plots.py"
T_REF = 6.4e-9
T_REL = 20.3e-9


def write_run(d, locked=1, cut=1.0, tstop=400e-9):
    """A bench folder as the loop bench leaves it: loop.json and a loop.txt record in which the
    divider settles onto the reference after the release."""
    d.mkdir(parents=True, exist_ok=True)
    t = np.arange(0.0, tstop * cut + 1e-15, 20e-12)
    ph_ref = (t - 1e-9) / T_REF
    err = 0.5e-9 * np.exp(-np.maximum(t - T_REL, 0) / 60e-9)        # divider lags, then settles
    ph_div = (t - 1e-9 - err) / T_REF
    sq = lambda ph: 1.2 * (np.mod(ph, 1.0) < 0.5)
    cols = {"v(ref)": sq(ph_ref), "v(div)": np.where(t > T_REL, sq(ph_div), 0.0),
            "v(vctrl)": 0.6 + 0.05 * np.exp(-t / 100e-9), "v(vtune)": 0.6 + 0.04 * np.exp(-t / 100e-9)}
    with open(d / "loop.txt", "w") as f:
        f.write(" " + "".join(f"{n:<16s}" for n in ["time"] + list(cols)) + "\n")
        np.savetxt(f, np.column_stack([t] + list(cols.values())), fmt="% .8e")
    info = dict(corner="tt", vdd=1.2, band=16, locked=locked, lock_time_us=0.2 if locked else float("nan"),
                div_edges=55, lanes_ok=1, power_mw=45.0, t_release=T_REL, t_step=300e-9, step_ps=100,
                tstop=tstop)
    (d / "loop.json").write_text(json.dumps(info))
    return d


def plot(d, out):
    return subprocess.run([sys.executable, str(PLOTS), "lock", str(d), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)


def test_locked_run_draws_and_passes(tmp_path):
    d = write_run(tmp_path / "tt")
    r = plot(d, tmp_path / "lock.png")
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "lock.png").stat().st_size > 1000
    assert "locked = 1" in r.stdout


def test_unlocked_run_draws_and_fails(tmp_path):
    d = write_run(tmp_path / "tt", locked=0)
    r = plot(d, tmp_path / "lock.png")
    assert r.returncode == 1
    assert (tmp_path / "lock.png").exists()
    assert "locked = 0" in r.stdout


def test_record_short_of_its_stop_time_fails(tmp_path):
    d = write_run(tmp_path / "tt", cut=0.9)
    r = plot(d, tmp_path / "lock.png")
    assert r.returncode == 1
    assert "before the run's stop time" in r.stderr


def test_missing_verdict_fails(tmp_path):
    d = write_run(tmp_path / "tt")
    (d / "loop.json").unlink()
    r = plot(d, tmp_path / "lock.png")
    assert r.returncode == 1
    assert not (tmp_path / "lock.png").exists()


def test_make_lock_runs_the_plot_whatever_signoff_says():
    """signoff's exit status is ignored ('-' in the recipe) and the plotting step follows."""
    mk = (ROOT / "Makefile").read_text()
    assert "\t-signoff sim $(CONFIG) loop --corner tt" in mk
    r = subprocess.run(["make", "-n", "lock"], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    assert any("benches/plots.py lock" in l and "plots/lock_tt.png" in l for l in r.stdout.splitlines())
