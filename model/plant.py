"""Vioquad's analog side as the logic sees it: a behavioural plant for the `logic` bench.

The logic (rtl/vioquad_logic.sv) drives hold, restart, dm, cm, dac, cal_en, cal_clk and the MMD's
p, and reads div, vddo_rdy and trip. This plant answers with the equations below; the cocotb
tests (tests/logic/) step it one divider cycle at a time.

Oscillator. For DM code d the tuning table gives f at vtune 0.3, 0.6 and 0.9 V (CM code 16,
the `tuning` bench at tt: model/tables/tuning_tt.json); between them

    f_band(d, v) = the parabola through the three points            (as benches/vioquad.py)
    f_vco        = f_band(d, vtune) * (1 + K_VDDO (vddo/vddo_final - 1)) + f_pull(cm) + f_drift
                   + f_offset

with the CM bank's residual pull linear over the codes, f_pull = PULL_FRAC * S_d * (cm - 16)/31,
where S_d is band d's span over 0.3-0.9 V and PULL_FRAC the tuning bench's cm_pull_frac (the
bank is meant to be f0-neutral; this is its measured worst case). K_VDDO, the relative pull of
a relative vddo change, is the header bench's kvddo * vddo / f: -854 MHz/V * 0.517 V / 4.090 GHz
= -0.108 (benches/header.py by hand at tt, run folder build/header/run_tt, 2026-12-20).

Header. Off (vddo = 0, no oscillation) until the logic's hdr_en; from enable at t_en

    vddo(t) / vddo_final = 1 - (1 - x0) exp(-(t - t_en) / tau_hdr)

and vddo-ready rises t_rdy after enable. The defaults are the same run's enable transient: from
0 V (x0 = 0), vddo at 94.2 % 1 us and 99.77 % 2 us after enable (tau_hdr = 1 us / ln(0.0577 /
0.0023) = 0.31 us), ready 2.39 us after enable. The oscillator runs once vddo passes half its
final value.

Loop. With the pump held (hold = 1) vtune = vmid. Released, the loop pulls f_vco to its goal
f_goal = N f_ref; the varactor can reach f_goal only inside the band's 0.3-0.9 V window, so

    v_goal  = f_band(d, .)^-1 (f_goal - f_pull - f_drift) clamped to [0.3, 0.9]   (a clamped
              v_goal is a loop at a rail: it slips)

f_offset is a planted fault, 0 unless a test sets it: the loop settles where f would be on its
goal and the oscillator runs f_offset beside it (a loop locked beside its target, DR-8; or an
upset that throws a locked loop off).
    vtune  <- v_goal + (vtune - v_goal) exp(-dt / TAU_LOOP)

TAU_LOOP = 1 / (2 pi * 2.1 MHz) = 76 ns, the closed loop's -3 dB bandwidth of the architecture
("Loop"); the phase the loop would also correct is not modelled: the logic sees whole divider
edges only, and the exponential settling slips at most Delta f * TAU_LOOP ~ 1 VCO cycle.

Divider. The MMD divides by 16 + p: a divider cycle lasts (16 + p) / f_vco. restart = 1 holds
the chain (no div edges); so does a stopped divider (`stop_div`, a dead oscillator or MMD).

Calibration front end. vpd per CM code and gain code is a table; the comparator trips on a
rising cal_clk when

    vpd(gain, cm) + V_OS + n > vdac(dac),     n ~ N(0, SIGMA_CMP), seeded

By default the table is the transistor front end's at a corner (load_vpd_table: model/tables/
vpd_CORNER.csv, written by model/vpd_table.py from the `model` bench's run: the F2 sweep's A_H2 per
CM code with f0 held, through cal_buf, peak_det and cal_pga, at each gain code), and vdac is that
run's cal_dac levels. The dead (vpd = 0), saturated (peak above full scale), offset (V_OS) and
gain-pick front ends of the tests are synthetic (synthetic_vpd: a peak over a floor, Gaussian of
3 codes) on the ideal DAC, vdac = DAC_FS * dac / 63 with DAC_FS = 0.75 V (architecture: full
scale above every vpd); a table of 32 values is the same at every gain.

What the logic should find (expected_cal) is cm_cal's rule run here without noise: the gain pick
at CM code 16 (gains 3, 2, 1, 0 at DAC level PICK_LEVEL, the first without a trip; gain 0 when
all trip), then the DAC from 63 down, a serpentine over the codes at each level, to the first trip
at level L_top; a trip at 63 is "saturated" and none down to 0 "no trip", both keeping code 16.
Then the climb: at DAC level L_top - BACKOFF the codes 0..31 upward, the first that trips kept
(the low edge of A_H2's flat top, where L(1 MHz) is lowest); none through 31 keeps the first
trip's code at L_top; a first trip at L_top < BACKOFF is kept at once.
"""
import csv
import json
import math
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
TABLE = HERE / "tables" / "tuning_tt.json"

F_REF = 156.25e6
T_REF = 1 / F_REF
VMID = 0.6                        # vctrl during band search (vdd/2 at tt)
V_LO, V_HI = 0.3, 0.9             # the varactor's window (tuning bench)
TAU_LOOP = 1 / (2 * np.pi * 2.1e6)
K_VDDO = -854e6 * 0.517 / 4.090e9  # relative f per relative vddo (header bench, tt)
HDR_TAU = 0.31e-6                   # header enable transient (header bench, tt)
HDR_T_RDY = 2.39e-6                 # vddo-ready after enable (header bench, tt)
DAC_FS = 0.75
PICK_LEVEL = 48                   # the gain pick's DAC level (rtl/cm_cal.sv PICK_DAC)
BACKOFF = 1                       # the climb's level under the first trip's (rtl/cm_cal.sv BACKOFF)
SIGMA_CMP = 1e-3                  # comparator noise, below LSB/4 = 3 mV (architecture)
CM_MID = 16


def load_table(path=TABLE):
    """The tuning table: f (Hz) per DM code at vtune 0.3, 0.6, 0.9 V, and the CM pull."""
    t = json.loads(pathlib.Path(path).read_text())
    bands = np.asarray(t["bands_ghz"], dtype=float) * 1e9
    if bands.shape != (32, 3):
        raise ValueError(f"{path}: bands_ghz must be 32 x 3, got {bands.shape}")
    return bands, float(t["cm_pull_frac"])


def load_vpd_table(corner, folder=HERE / "tables"):
    """The transistor front end's table at a corner (model/vpd_table.py writes it from a `model`
    bench run): dict(vpd = 4 x 32 array, V, row = gain code; dac = 64 levels, V; a_h2, pn1m per
    CM code; and the run's scalars gain, pick_level, kept_code, kept_dac, pn_best_code, source)."""
    path = pathlib.Path(folder) / f"vpd_{corner}.csv"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by"):
        raise ValueError(f"{path}: first line does not name its generator")
    meta = dict(l[2:].split(" = ", 1) for l in lines if l.startswith("# ") and " = " in l)
    rows = list(csv.DictReader(l for l in lines if not l.startswith("#")))
    if len(rows) != 64:
        raise ValueError(f"{path}: {len(rows)} rows, 64 wanted")
    col = lambda k, n: np.array([float(r[k]) for r in rows[:n]])
    out = dict(vpd=np.array([col(f"vpd_g{g}_mv", 32) for g in range(4)]) * 1e-3,
               dac=col("dac_mv", 64) * 1e-3, a_h2=col("a_h2_mv", 32) * 1e-3, pn1m=col("pn1m_dbc", 32),
               source=lines[0][2:])
    out.update({k: int(meta[k]) for k in ("gain", "pick_level", "kept_code", "kept_dac", "pn_best_code")})
    return out


def synthetic_vpd(peak=0.50, code=19, floor=0.05, width=3.0):
    """Front-end output per CM code (V): synthetic, see the module's docstring."""
    c = np.arange(32)
    return floor + (peak - floor) * np.exp(-((c - code) / width) ** 2)


class Plant:
    def __init__(self, table=TABLE, vpd=None, v_os=0.0, seed=1, tau_hdr=HDR_TAU, x0=0.0,
                 t_rdy=HDR_T_RDY, f_offset=0.0, corner="tt", dac=None):
        """vpd None: the transistor front end's table at CORNER, with its DAC levels; else a
        table of 32 values (every gain alike) or 4 x 32 (row = gain code) on DAC levels DAC
        (64 values, V; None: the ideal DAC)."""
        self.bands, self.pull_frac = load_table(table)
        self.coef = [tuple(float(a) for a in np.polyfit([V_LO, VMID, V_HI], b, 2)) for b in self.bands]
        self.span = self.bands.max(axis=1) - self.bands.min(axis=1)
        self.vgrid = np.linspace(V_LO, V_HI, 601)
        self.fgrid = np.array([np.polyval(c, self.vgrid) for c in self.coef])
        order = [np.argsort(fg) for fg in self.fgrid]      # for the inverse f -> vtune
        self.inv = [(self.fgrid[d][o], self.vgrid[o]) for d, o in enumerate(order)]
        self.fe = None
        if vpd is None:
            self.fe = load_vpd_table(corner)
            vpd, dac = self.fe["vpd"], self.fe["dac"] if dac is None else dac
        v = np.asarray(vpd, dtype=float)
        self.vpd = np.tile(v, (4, 1)) if v.shape == (32,) else v
        if self.vpd.shape != (4, 32):
            raise ValueError(f"vpd table of shape {v.shape}: 32 or 4 x 32 wanted")
        self.dac = DAC_FS * np.arange(64) / 63 if dac is None else np.asarray(dac, dtype=float)
        self.v_os = v_os
        self.rng = np.random.default_rng(seed)
        self.tau_hdr, self.x0, self.t_rdy = tau_hdr, x0, t_rdy
        self.t_en = None              # header enable time (s); None: off
        self.f_offset = f_offset      # a loop settled beside its target (planted, tests only)
        self.f_drift = 0.0            # every band moved (temperature drift: a slipping loop)
        self.stop_div = False         # no div edges (dead oscillator or divider)
        self.ratio = 26.0             # N_int + F, set by the test as it writes the registers
        self.vtune = VMID
        self.t = 0.0

    # ---- header ----
    def enable(self, t):
        self.t_en = t

    def vddo_frac(self, t=None):
        t = self.t if t is None else t
        if self.t_en is None or t < self.t_en:
            return 0.0
        return 1 - (1 - self.x0) * math.exp(-(t - self.t_en) / self.tau_hdr)

    def running(self):
        """The oscillator runs (vddo above half its final value) and the divider counts."""
        return not self.stop_div and self.vddo_frac() > 0.5

    # ---- oscillator ----
    def f_band(self, dm, v):
        a, b, c = self.coef[dm]
        return (a * v + b) * v + c

    def f_pull(self, dm, cm):
        return self.pull_frac * self.span[dm] * (cm - CM_MID) / 31

    def f_vco(self, dm, cm, vtune=None):
        v = self.vtune if vtune is None else vtune
        return (self.f_band(dm, v) * (1 + K_VDDO * (self.vddo_frac() - 1))
                + self.f_pull(dm, cm) + self.f_drift + self.f_offset)

    def v_goal(self, dm, cm):
        """The vtune at which the loop puts f_vco on its goal, clamped to the window (kept
        while nothing it depends on moves)."""
        key = (dm, cm, self.ratio, self.f_drift, round(self.vddo_frac(), 7))
        if key != getattr(self, "_vg_key", None):
            self._vg_key, self._vg = key, self._v_goal(dm, cm)
        return self._vg

    def _v_goal(self, dm, cm):
        f_goal = self.ratio * F_REF
        f_need = (f_goal - self.f_pull(dm, cm) - self.f_drift) / (1 + K_VDDO * (self.vddo_frac() - 1))
        fs, vs = self.inv[dm]
        return float(np.interp(f_need, fs, vs))          # clamps at the window's ends

    def advance(self, dt, dm, cm, hold):
        """The loop over dt: vtune held at vmid, or settling toward its goal."""
        if hold:
            self.vtune = VMID
        else:
            vg = self.v_goal(dm, cm)
            self.vtune = vg + (self.vtune - vg) * math.exp(-dt / TAU_LOOP)
        self.t += dt

    def div_period(self, p, dm, cm):
        """One divider cycle: 16 + p oscillator periods."""
        return (16 + p) / self.f_vco(dm, cm)

    # ---- calibration front end ----
    def trip(self, cm, dac, gain):
        return bool(self.vpd[gain][cm] + self.v_os + self.rng.normal(0, SIGMA_CMP) > self.dac[dac])

    # ---- what the logic should find ----
    def expected_band(self, ratio=None, cm=CM_MID):
        """The DM code band search should pick: the band whose f at vmid (vddo settled) lies
        nearest the target, CM pull and drift included."""
        f_t = (self.ratio if ratio is None else ratio) * F_REF
        f = np.array([self.f_band(d, VMID) + self.f_pull(d, cm) + self.f_drift for d in range(32)])
        return int(np.argmin(np.abs(f - f_t)))

    def expected_cal(self):
        """cm_cal's result without comparator noise: dict(code, dac, gain, status, first_code,
        first_dac), status one of ok, sat, notrip (the module's docstring); first_code and
        first_dac are the sweep's first trip (L_top), code and dac what is kept."""
        trips = lambda g, c, k: self.vpd[g][c] + self.v_os > self.dac[k]
        gain = next((g for g in (3, 2, 1, 0) if not trips(g, CM_MID, PICK_LEVEL)), 0)
        up = True
        for k in range(63, -1, -1):
            for c in (range(32) if up else range(31, -1, -1)):
                if trips(gain, c, k):
                    out = dict(code=c, dac=k, gain=gain, status="ok", first_code=c, first_dac=k)
                    if k == 63:
                        out.update(code=CM_MID, status="sat")
                    elif k >= BACKOFF:                      # the climb from code 0
                        low = next((c2 for c2 in range(32) if trips(gain, c2, k - BACKOFF)), None)
                        if low is not None:
                            out.update(code=low, dac=k - BACKOFF)
                    return out
            up = not up
        return dict(code=CM_MID, dac=0, gain=gain, status="notrip", first_code=None, first_dac=None)

    def expected_cm(self):
        return self.expected_cal()["code"]

    def expected_dac(self):
        """The DAC level the search ends on (noise aside): the kept code's, L_top - BACKOFF after
        a climb."""
        return self.expected_cal()["dac"]

    def cal_found(self, code, dac, gain, n_sigma=3.0):
        """Whether a calibration's result is one the search can give with the comparator's noise
        (each comparison within n_sigma of it): the gain is the pick's; the sweep's first trip can
        come at L_top (some code trips there, none a level higher); and either the climb kept CODE
        at dac = L_top - BACKOFF (it trips there, no lower code does), or the climb found no trip
        and the first trip's code is kept at dac = L_top, or L_top < BACKOFF kept it at once. With
        a DAC step larger than the vpd differences near the edge (the transistor tables), several
        codes pass."""
        e = self.expected_cal()
        v = self.vpd[gain] + self.v_os
        tol = n_sigma * SIGMA_CMP
        lv = self.dac

        def top(k):                    # a first trip can come at level k < 63
            return 0 <= k < 63 and v.max() + tol > lv[k] and v.max() - tol < lv[k + 1]
        trips_here = v[code] + tol > lv[dac]
        climbed = top(dac + BACKOFF) and trips_here and bool(np.all(v[:code] - tol < lv[dac]))
        no_climb = top(dac) and trips_here and (dac < BACKOFF or bool(np.all(v - tol < lv[dac - BACKOFF])))
        return gain == e["gain"] and (climbed or no_climb)
