"""The coil's AC figures against what blocks/coil.spice states of itself.

The file's comment lines state L_diff (the ends la-lb, the tap at AC ground), each drain's CM
inductance (la and lb driven together against the tap) and the differential Q at a frequency. This
test reads those figures FROM the comment lines, runs ngspice on the subcircuit alone (ideal
elements: no kit models) at that frequency for qcoil 10, 11 and 12 (the corners' Q) and checks
the impedances against them, so the file's statement and its element values can't drift apart.

Deck: the tap ct is tied to ground by a 0 V source (vddo is AC ground in the oscillator).
  differential: +I/2 into la, -I/2 out of lb; Z_diff = (v(la) - v(lb)) / (I/2), I/2 = 1 A
  common mode:  1 A into la and 1 A into lb; a drain's CM impedance is v(la) / 1 A (and v(lb))
  L = Im(Z) / w, Q = Im(Z) / Re(Z).

Tolerance TOL = 2 %. The stated figures are the windings' inductances (2 L (1 + k), L (1 - k) +
2 L_ct), three digits (rounding <= 0.07 %). The deck reads the coil whole, with its winding and
substrate capacitance (Cw 10 fF across, 20 fF a side, 10 fF at the tap): at 4 GHz, about a tenth
of the DM self-resonance (~42 GHz), they read L_diff 0.9 % high and Q 0.9 % low, and the CM
inductance 0.3 % high (tt, qcoil 11: 0.708 nH, Q 10.90, 0.2196 nH). 2 % holds that with a
margin and still fails a coupling moved by 0.02, a half inductance or a series R moved by 5 %,
or a stated figure moved by 3 % (test_a_changed_coil_fails plants such changes in a copy).
"""
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

COIL = ROOT / "blocks" / "coil.spice"
QCOILS = (10, 11, 12)            # ss_hot, tt, ff_cold (benches/spice.py CORNERS)
TOL = 0.02


def stated(text):
    """The figures the coil file's comment lines state: L_diff (H), a drain's CM inductance (H),
    the differential Q ('qcoil' for the parameter, else a number) and its frequency (Hz)."""
    comments = " ".join(l.lstrip("*").strip() for l in text.splitlines() if l.startswith("*"))

    def one(pattern, what):
        found = re.findall(pattern, comments)
        if len(found) != 1:
            raise AssertionError(f"{COIL.name}: {len(found)} statements of {what} in its comments, "
                                 f"want one (pattern {pattern!r})")
        return found[0]

    l_diff = float(one(r"L_diff\s*=[^;=]*=\s*([0-9.]+)\s*nH", "L_diff")) * 1e-9
    l_cm = float(one(r"CM inductance[^;=]*=\s*([0-9.]+)\s*nH", "the CM inductance")) * 1e-9
    q, f = one(r"differential Q\s*=\s*(\{qcoil\}|[0-9.]+)\s*at\s*([0-9.]+)\s*GHz", "the differential Q")
    return dict(l_diff=l_diff, l_cm=l_cm, q=("qcoil" if q == "{qcoil}" else float(q)), f=float(f) * 1e9)


def deck(text, qcoil, f):
    return f"""* coil alone at {f:g} Hz, qcoil {qcoil}: differential (X1) and common-mode (X2) drive
{text}
X1 la lb ct coil qcoil={qcoil}
Vct ct 0 0
Ia 0 la dc 0 ac 1
Ib lb 0 dc 0 ac 1
X2 ca cb cct coil qcoil={qcoil}
Vcct cct 0 0
Ica 0 ca dc 0 ac 1
Icb 0 cb dc 0 ac 1
.control
ac lin 1 {f:g} {f:g}
let zdr = real(v(la) - v(lb))
let zdi = imag(v(la) - v(lb))
let zar = real(v(ca))
let zai = imag(v(ca))
let zbi = imag(v(cb))
print zdr zdi zar zai zbi
.endc
.end
"""


def measured(text, qcoil, wd):
    """L_diff, Q_diff and the two drains' CM inductances of the coil TEXT at its stated frequency."""
    f = stated(text)["f"]
    log = spice.run(deck(text, qcoil, f), wd, f"coil_q{qcoil}")
    w = 2 * math.pi * f
    zdr, zdi = spice.meas(log, "zdr"), spice.meas(log, "zdi")
    return dict(l_diff=zdi / w, q=zdi / zdr,
                l_cm_a=spice.meas(log, "zai") / w, l_cm_b=spice.meas(log, "zbi") / w)


def mismatches(text, qcoil, wd):
    """Each figure of TEXT's statement that its elements miss by more than TOL, as text."""
    want = stated(text)
    got = measured(text, qcoil, wd)
    q_want = qcoil if want["q"] == "qcoil" else want["q"]
    pairs = [("L_diff", got["l_diff"], want["l_diff"]), ("Q_diff", got["q"], q_want),
             ("L_cm(la)", got["l_cm_a"], want["l_cm"]), ("L_cm(lb)", got["l_cm_b"], want["l_cm"])]
    return [f"{n} {g:.4g}, stated {s:.4g} ({100 * (g / s - 1):+.2f} %)"
            for n, g, s in pairs if abs(g / s - 1) > TOL]


def test_statement_is_read():
    s = stated(COIL.read_text())
    assert s["q"] == "qcoil" and s["f"] == 4e9
    assert s["l_diff"] == pytest.approx(0.702e-9) and s["l_cm"] == pytest.approx(0.219e-9)


@pytest.mark.parametrize("qcoil", QCOILS)
def test_coil_matches_its_statement(qcoil, tmp_path):
    bad = mismatches(COIL.read_text(), qcoil, tmp_path)
    assert not bad, f"{COIL.name} at qcoil {qcoil}: " + "; ".join(bad)


# Changes planted in a copy of the coil: each must make the check above fail.
CHANGES = {
    "k 0.32": (r"^(K1\s+La\s+Lb\s+)0\.3\b", r"\g<1>0.32"),
    "k 0.28": (r"^(K1\s+La\s+Lb\s+)0\.3\b", r"\g<1>0.28"),
    "La 5 % low": (r"^(La\s+la\s+a1\s+)0\.27n", r"\g<1>0.2565n"),
    "La, Lb 5 % high": (r"^(L[ab]\s+\w+\s+\w+\s+)0\.27n", r"\g<1>0.2835n"),
    "tap lead 30 pH": (r"^(Lct\s+c0\s+t1\s+)15p", r"\g<1>30p"),
    "Ra, Rb 5 % high": (r"(4e9\*)0\.351n(/qcoil)", r"\g<1>0.3686n\g<2>"),
    "stated L_diff 3 % low": (r"= 0\.702 nH", "= 0.681 nH"),
    "stated CM 3 % high": (r"= 0\.219 nH", "= 0.226 nH"),
    "stated Q a fixed 11": (r"differential Q = \{qcoil\}", "differential Q = 11"),
}


@pytest.mark.parametrize("name", CHANGES)
def test_a_changed_coil_fails(name, tmp_path):
    pattern, repl = CHANGES[name]
    text, n = re.subn(pattern, repl, COIL.read_text(), flags=re.M)
    assert n >= 1, f"the planted change {name!r} no longer applies to {COIL.name}"
    bad = [m for q in QCOILS for m in mismatches(text, q, tmp_path / f"q{q}")]
    assert bad, f"{name}: the changed coil still passes"
