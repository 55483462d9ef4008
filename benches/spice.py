"""Run ngspice decks for Vioquad's benches, under signoff or by hand.

Under `signoff run`/`signoff sim` the corner header and the cells' netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST.  By hand (designing a block), `header()` writes the
same corner sections for a corner of the locked limits, and `netlist()` gathers the listed
leaf blocks from blocks/ plus the kit's standard cells.
"""
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = f"{PDK_ROOT}/ihp-sg13g2"
MODELS = f"{KIT}/libs.tech/ngspice/models"
OSDI = f"{KIT}/libs.tech/ngspice/osdi"
STDCELLS = f"{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The three corners of the locked limits (Vioquad specification, "Rows"); used only by hand.
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ", qcoil=11),
    "ss_hot": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs", qcoil=10),
    "ff_cold": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs", qcoil=12),
}


def corner():
    """The corner's name, supply, temperature and coil Q: signoff's variables, else tt."""
    name = os.environ.get("SIGNOFF_CORNER", os.environ.get("VIOQUAD_CORNER", "tt"))
    c = dict(CORNERS.get(name, CORNERS["tt"]))
    if "SIGNOFF_VDD" in os.environ:
        c["vdd"] = float(os.environ["SIGNOFF_VDD"])
        c["temp"] = float(os.environ["SIGNOFF_TEMP"])
        c["qcoil"] = float(os.environ.get("SIGNOFF_QCOIL", c["qcoil"]))
    c["name"] = name
    return c


def workdir(default="build/run"):
    d = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / default))
    d.mkdir(parents=True, exist_ok=True)
    return d


def header(wd):
    """Path of the corner header: signoff's, or one written here for a by-hand run."""
    if os.environ.get("SIGNOFF_HEADER"):
        return pathlib.Path(os.environ["SIGNOFF_HEADER"])
    c = corner()
    lines = [f"* {c['name']} (written by benches/spice.py for a by-hand run)",
             f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
             f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
             f".lib {MODELS}/cornerRES.lib res_{c['res']}",
             f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
             f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
             f".lib {MODELS}/cornerDIO.lib dio_{c['process']}",
             f".temp {c['temp']}", f".param vdd={c['vdd']}", f".param qcoil={c['qcoil']}"]
    p = pathlib.Path(wd) / "header.spice"
    p.write_text("\n".join(lines) + "\n")
    return p


def netlist(wd, cells):
    """Path of the leaf cells' netlist: signoff's, or blocks/{cell}.spice gathered here."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    parts = [f"* cells {' '.join(cells)} (gathered by benches/spice.py for a by-hand run)",
             f".include {STDCELLS}"]
    for c in cells:
        parts.append((ROOT / "blocks" / f"{c}.spice").read_text())
    p = pathlib.Path(wd) / "cells.spice"
    p.write_text("\n".join(parts) + "\n")
    return p


# rshunt: 1 Tohm from every node to ground (1 pA at 1 V).  On the class-D core gmin stepping met singular
# matrices at the header's zero resistor's inner node (start-up at ss, -40 / 27 C; the header's oscillator
# runs at ff_cold, 2026-12-22): the off CM cells' nodes have no DC path but junctions.  It moves no figure:
# the smallest currents read here are the pair's gate currents, tens of nA.
SPICEINIT = f"""* written by benches/spice.py: the kit's OSDI models, one thread a run, rshunt 1 Tohm
set num_threads=1
option rshunt=1e12
osdi '{OSDI}/psp103.osdi'
osdi '{OSDI}/psp103_nqs.osdi'
osdi '{OSDI}/r3_cmc.osdi'
osdi '{OSDI}/mosvar.osdi'
"""


class SimError(RuntimeError):
    pass


# Operating-point methods, tried in this order when a deck's operating point fails (the first is the deck as
# written: ngspice's Newton pass, then its gmin and source stepping).  On the class-D core each method
# failed somewhere the others did not (start-up at ss silicon, the loop deck's precheck at ff_cold,
# 2026-12-22; note "vco: the class-D core's operating point fails with one method or another"), so a deck whose operating point fails, or
# meets a singular matrix, runs again with the next line after its title.  The run that is read is one
# with no error and no singular matrix in its log, as before.
OP_TRIES = ("", ".options noopiter", ".options noopiter gminsteps=0")


def op_variants(deck_text):
    """The deck as written, then the deck with its own `noopiter` taken out (the plain Newton pass first),
    then each of OP_TRIES added after the title; texts that repeat an earlier one are dropped."""
    first, _, rest = deck_text.partition("\n")
    plain = re.sub(r"(?im)^(\s*\.options\b.*?)\bnoopiter\b", r"\1", deck_text)
    plain = re.sub(r"(?im)^\s*\.options\s*$", "* .options: noopiter taken out", plain)
    has = bool(re.search(r"(?im)^\s*\.options\b.*\bnoopiter\b", deck_text))
    out = []
    for text in [deck_text, plain] + [f"{first}\n{o}\n{rest}" for o in OP_TRIES if o and not (has and o == ".options noopiter")]:
        if text not in out:
            out.append(text)
    return out
OP_FAILS = ("operating point", "initial timepoint", "Transient op failed", "singular matrix")


def run(deck_text, wd, name, timeout=None):
    """Write DECK to WD/NAME.cir with a .spiceinit beside it, run ngspice in batch, return the log.

    Any ngspice error, a non-zero exit or a time-out raises SimError: a run that can't
    finish is never read as a result.  An operating point that fails is tried again with the next of
    op_variants (the deck's own noopiter taken out, then OP_TRIES' lines after the title)."""
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text(SPICEINIT)
    deck = wd / f"{name}.cir"
    log = wd / f"{name}.log"
    tries = op_variants(deck_text)
    for k, text in enumerate(tries):
        deck.write_text(text)
        try:
            r = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=wd,
                               capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as e:
            raise SimError(f"{name}: ngspice timed out after {timeout} s") from e
        text = log.read_text() if log.exists() else ""
        bad = [l for l in text.splitlines()
               if re.search(r"^\s*(Error|error:|ERROR)|Timestep too small|singular matrix|aborted", l)]
        if r.returncode == 0 and not bad:
            return text
        msg = f"{name}: ngspice exit {r.returncode}: " + "; ".join(bad[:5] or [r.stderr[-300:]])
        if k == len(tries) - 1 or not any(s in l for l in bad for s in OP_FAILS):
            raise SimError(msg)
        (wd / f"{name}.op{k}.log").write_text(text)       # the failed try's log, kept beside the run


def meas(log, name):
    """A .meas result NAME from an ngspice log; a missing or failed measure raises."""
    m = re.search(rf"^{re.escape(name.lower())}\s*=\s*([-+0-9.eE]+)", log.lower(), re.M)
    if not m:
        raise SimError(f"measure {name} missing or failed")
    return float(m.group(1))


# .noise sweeps of the jitter's sources: 1 kHz..100 MHz, 100 points a decade. The pump's noise has a narrow
# peak near 10.5 MHz (tt, strongest with DN on): 20 points a decade read it 2.6 dB low (26.7 against
# 35.9 pA/rtHz in the cycle average), 200 agree with 100; the decks cost well under a second each.
NOISE_SWEEP = (1e3, 100e6, 100)


def noise_sweep(f_lo=NOISE_SWEEP[0], f_hi=NOISE_SWEEP[1], per_dec=NOISE_SWEEP[2]):
    """The offsets an ngspice `dec PER_DEC F_LO F_HI` sweep gives (the points a whole record holds)."""
    n = int(round(np.log10(f_hi / f_lo) * per_dec)) + 1
    return f_lo * 10 ** (np.arange(n) / per_dec)


def noise_record(path, f_lo=NOISE_SWEEP[0], f_hi=NOISE_SWEEP[1], per_dec=NOISE_SWEEP[2]):
    """A .noise spectrum written by `wrdata FILE onoise_spectrum`: (f (Hz), S (unit^2/Hz)), S the square
    of ngspice's density. SimError unless the record holds the whole sweep, each offset where the sweep
    puts it, with finite, positive densities: a run that stopped short or failed is never read as a result."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise SimError(f"noise record {path}: cannot read it ({e})") from e
    want = noise_sweep(f_lo, f_hi, per_dec)
    if d.ndim != 2 or d.shape[1] < 2 or d.shape[0] != want.size:
        raise SimError(f"noise record {path}: {d.shape[0] if d.ndim == 2 else 0} points, the sweep "
                       f"{f_lo:g}..{f_hi:g} Hz holds {want.size}")
    f, v = d[:, 0], d[:, 1]
    if not np.allclose(f, want, rtol=1e-6):
        raise SimError(f"noise record {path}: offsets are not the sweep's {f_lo:g}..{f_hi:g} Hz")
    if not (np.all(np.isfinite(v)) and np.all(v > 0)):
        raise SimError(f"noise record {path}: a density is not finite and positive")
    return f, v ** 2
