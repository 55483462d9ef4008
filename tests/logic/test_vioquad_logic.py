"""cocotb tests of Vioquad's logic (rtl/vioquad_logic.sv) closed around the behavioural plant
(model/plant.py): the divider's edges come from the plant's oscillator through the MMD's 16 + p,
the comparator's trips from its front-end table, vddo-ready from its header. The front end is the
transistor one's table at tt unless a test names another corner's table or a synthetic one (dead,
saturated, offset, gain-pick front ends); the oscillator is tt's tuning table throughout.

Run by benches/logic.py (the `logic` bench) under Icarus; every test is listed in TESTS there.
Times are the logic's own: refclk 156.25 MHz, bias settle 2 us, band search 47 us, lock windows
of 256 refclk cycles (1.64 us), calibration steps of 102.4 ns.
"""
import pathlib
import sys

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, SimTimeoutError, Timer, with_timeout
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import plant as pl  # noqa: E402

T_REF_PS = 6400
WIN_US = 256 * 6.4e-3          # one lock window

# register map (rtl/regs.sv)
R_NINT, R_FRAC0, R_FRAC1, R_FRAC2, R_MODE = 0x00, 0x01, 0x02, 0x03, 0x04
R_DMOVR, R_CMOVR, R_TRIM, R_LOCKM, R_CTRL = 0x05, 0x06, 0x07, 0x08, 0x09
R_STATUS, R_DM, R_CM, R_DAC, R_STATE, R_ERR, R_SIGMA = 0x10, 0x11, 0x12, 0x13, 0x14, 0x15, 0x16
R_GAIN = 0x1A
E_BS_NOCLK, E_LD_NOCLK, E_LOCK_TO, E_RELOCK, E_SAT, E_NOTRIP, E_LOST = (1 << k for k in range(7))
S_BAND, S_LOCK, S_CAL, S_READY, S_FAIL = 3, 5, 6, 7, 8


def now_us():
    return get_sim_time("ps") * 1e-6


class Bench:
    """The logic, its clocks and the plant; records every change of the slow outputs."""

    WATCH = ("lock", "ready", "hold", "restart", "pfd_rst", "cal_en", "cal_gain", "dm", "cm", "hdr_en",
             "vddo_rdy")

    def __init__(self, dut, plant):
        self.dut, self.plant = dut, plant
        self.log = {k: [] for k in self.WATCH}
        self.n_div = 0

    async def start(self):
        d = self.dut
        for s in ("psel", "penable", "pwrite", "paddr", "pwdata", "trip", "vddo_rdy", "div"):
            getattr(d, s).value = 0
        d.rst_n.value = 0
        Clock(d.refclk, T_REF_PS, unit="ps").start()
        cocotb.start_soon(self.vddo())
        await Timer(20, unit="ns")
        d.rst_n.value = 1
        cocotb.start_soon(self.divider())
        cocotb.start_soon(self.comparator())
        for k in self.WATCH:
            cocotb.start_soon(self.watch(k))
        await Timer(50, unit="ns")                    # rst_n's two-flop release in refclk

    async def vddo(self):
        """The header: enabled by hdr_en, ready t_rdy later."""
        await RisingEdge(self.dut.hdr_en)
        self.plant.enable(get_sim_time("ps") * 1e-12)
        await Timer(round(self.plant.t_rdy * 1e12), unit="ps")
        self.dut.vddo_rdy.value = 1

    async def watch(self, name):
        sig = getattr(self.dut, name)
        self.log[name].append((now_us(), int(sig.value)))
        while True:
            await sig.value_change
            self.log[name].append((now_us(), int(sig.value)))

    async def divider(self):
        """The oscillator and the MMD: each div cycle lasts (16 + p) / f_vco; edges are placed
        on absolute times so rounding to the picosecond never accumulates."""
        d, p = self.dut, self.plant
        t_edge = p.t = get_sim_time("ps") * 1e-12
        while True:
            dm, cm, hold = int(d.dm.value), int(d.cm.value), int(d.hold.value)
            if int(d.restart.value) or not p.running():
                await Timer(T_REF_PS, unit="ps")
                p.advance(T_REF_PS * 1e-12, dm, cm, hold)
                t_edge = get_sim_time("ps") * 1e-12
                continue
            T = p.div_period(int(d.p.value), dm, cm)
            t_half, t_edge = t_edge + T / 2, t_edge + T
            d.div.value = 1
            await Timer(max(1, round(t_half * 1e12) - get_sim_time("ps")), unit="ps")
            d.div.value = 0
            await Timer(max(1, round(t_edge * 1e12) - get_sim_time("ps")), unit="ps")
            p.advance(T, dm, cm, hold)
            self.n_div += 1

    async def comparator(self):
        d = self.dut
        while True:
            await RisingEdge(d.cal_clk)
            trip = bool(int(d.cal_en.value)) and self.plant.trip(int(d.cm.value), int(d.dac.value),
                                                                 int(d.cal_gain.value))
            await Timer(1, unit="ns")                 # the StrongARM's decision and resample
            d.trip.value = int(trip)

    # ---- register port ----
    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.refclk)
        d.psel.value, d.pwrite.value, d.paddr.value, d.pwdata.value = 1, 1, addr, data
        await FallingEdge(d.refclk)
        d.penable.value = 1
        await FallingEdge(d.refclk)
        d.psel.value, d.penable.value, d.pwrite.value = 0, 0, 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.refclk)
        d.psel.value, d.pwrite.value, d.paddr.value = 1, 0, addr
        await FallingEdge(d.refclk)
        d.penable.value = 1
        await Timer(100, unit="ps")
        v = int(d.prdata.value)
        await FallingEdge(d.refclk)
        d.psel.value, d.penable.value = 0, 0
        return v

    async def set_ratio(self, ratio):
        """N_int, fraction and mode for a ratio; the plant's loop follows the same ratio."""
        n = int(ratio)
        f = round((ratio - n) * (1 << 24))
        await self.write(R_NINT, n)
        for k, a in enumerate((R_FRAC0, R_FRAC1, R_FRAC2)):
            await self.write(a, (f >> (8 * k)) & 0xFF)
        await self.write(R_MODE, 1 if f == 0 else 0)
        self.plant.ratio = n + f / (1 << 24)

    # ---- waiting ----
    async def wait_value(self, name, value, timeout_us):
        sig = getattr(self.dut, name)
        t_end = now_us() + timeout_us
        while int(sig.value) != value:
            left = t_end - now_us()
            if left <= 0:
                return False
            try:
                await with_timeout(sig.value_change, round(left * 1e6), "ps")
            except SimTimeoutError:
                return False
        return True

    async def wait_us(self, us):
        await Timer(round(us * 1e6), unit="ps")

    def rose(self, name, after=0.0):
        return [t for t, v in self.log[name] if v and t >= after]

    def fell(self, name, after=0.0):
        return [t for t, v in self.log[name] if not v and t >= after]


async def to_ready(b, timeout_us=500):
    ok = await b.wait_value("ready", 1, timeout_us)
    st, err = await b.read(R_STATE), await b.read(R_ERR)
    assert ok, f"no ready within {timeout_us} us: state {st}, errors {err:#04x}"
    return err


async def check_cal(b, status="ok"):
    """The calibration's result against the plant's table: the gain read back is the pick's, and
    the kept code and DAC level are ones the search can give with the comparator's noise
    (plant.cal_found); with a resolvable peak that is the peak itself. Returns (code, dac, gain)."""
    p = b.plant
    code, dac, gain = int(b.dut.cm.value), await b.read(R_DAC), await b.read(R_GAIN)
    e = p.expected_cal()
    assert int(b.dut.cal_gain.value) == gain, "the gain register does not read the gain pins"
    assert e["status"] == status, f"the plant's table gives {e}, the test wants {status}"
    assert gain == e["gain"], f"gain code {gain}, the pick at CM 16 gives {e['gain']}"
    if status == "ok":
        assert p.cal_found(code, dac, gain), \
            f"kept CM {code} at DAC {dac} (vpd {p.vpd[gain][code]*1e3:.1f} mV, DAC level " \
            f"{p.dac[dac]*1e3:.1f} mV); noise-free the search keeps {e['code']} at {e['dac']}"
    else:
        assert code == 16 and dac == e["dac"], f"{status}: CM {code}, DAC {dac}; expected 16 at {e['dac']}"
    return code, dac, gain


def check_band(b, dm, ratio=None):
    """The band search's pick against the table's nearest band. A pick other than the nearest
    passes only if its error is within one count of the window (f / 1024) of the nearest's."""
    p, cm = b.plant, int(b.dut.cm.value)          # the last band search ran at this CM code
    want = p.expected_band(ratio, cm)
    if dm == want:
        return
    f_t = (p.ratio if ratio is None else ratio) * pl.F_REF
    e = lambda d: abs(p.f_band(d, pl.VMID) + p.f_pull(d, cm) + p.f_drift - f_t)
    assert e(dm) - e(want) < f_t / 1024, \
        f"band search picked DM {dm} ({e(dm)/1e6:.1f} MHz off), the table says {want} ({e(want)/1e6:.1f} MHz off)"


# ================================================================ tests

@cocotb.test()
async def test_registers(dut):
    """Reset values, write and read back, status and a rerun pulse from a ratio write."""
    b = Bench(dut, pl.Plant())
    await b.start()
    await b.wait_us(0.2)
    assert await b.read(R_NINT) == 26
    assert await b.read(R_MODE) == 1
    assert await b.read(R_LOCKM) == 8
    assert await b.read(R_CM) == 16
    assert await b.read(R_GAIN) == 3, "the gain before any pick must read 3"
    for a, v in ((R_FRAC0, 0x5A), (R_FRAC1, 0xC3), (R_FRAC2, 0x99), (R_TRIM, 0x2),
                 (R_DMOVR, 0x8B), (R_CMOVR, 0x85), (R_LOCKM, 9)):
        await b.write(a, v)
        got = await b.read(a)
        assert got == v, f"register {a:#04x}: wrote {v:#04x}, read {got:#04x}"
    assert int(dut.icp_trim.value) == 2
    await b.wait_us(0.1)
    assert int(dut.dm.value) == 0x0B and int(dut.cm.value) == 0x05, "overrides not applied"
    assert await b.read(0x1F) == 0, "an unused address must read 0"
    assert await b.read(R_STATE) in (0, 1), "a ratio write must restart the sequence"


@cocotb.test()
async def test_power_up_to_ready(dut):
    """RP-1: from power-up to ready with the header's measured settling (model/plant.py: from
    0 V with 0.31 us, ready 2.39 us after enable). The header is enabled after the 2 us bias
    settle; band search waits for vddo-ready and starts on a vddo whose pull is under a count of
    its window; the band, the CM code and the DAC level are the table's; each release is
    phase-aligned."""
    plant = pl.Plant()
    b = Bench(dut, plant)
    t_rst = 0.020                                      # rst_n released (Bench.start)
    await b.start()
    err = await to_ready(b, 500)
    t_en, t_rdy = b.rose("hdr_en")[0], b.rose("vddo_rdy")[0]
    assert t_en - t_rst >= 2.0, f"header enabled {t_en - t_rst:.2f} us after reset, before the 2 us bias settle"
    assert abs(t_rdy - t_en - plant.t_rdy * 1e6) < 0.01
    t_bs = [t for t in b.fell("restart") if t > t_rst]
    assert t_bs and t_bs[0] > t_rdy, f"band search (the MMD let go) at {t_bs[0]:.3f} us, before vddo-ready at {t_rdy:.3f} us"
    dm_moves = [t for t, v in b.log["dm"][1:]]
    assert dm_moves and dm_moves[0] > t_rdy, "DM code moved before vddo-ready"
    pull = abs(pl.K_VDDO * (plant.vddo_frac((t_bs[0] + 0.205) * 1e-6) - 1)) * plant.ratio * pl.F_REF
    assert pull < plant.ratio * pl.F_REF / 1024, f"vddo still pulls f by {pull/1e6:.2f} MHz in the first window"
    assert err == 0, f"errors {err:#04x}"
    check_band(b, int(dut.dm.value))
    _, dac, _ = await check_cal(b)
    # phase-aligned release: restart and hold fall on the same refclk edge, each time
    hold_falls = b.fell("hold")
    for th in hold_falls:
        assert any(abs(tr - th) < 1e-6 for tr in b.fell("restart")), f"hold fell at {th:.4f} us without restart"
    assert len(hold_falls) == 2, f"the loop was released {len(hold_falls)} times, expected 2 (before and after calibration)"
    # the PFD leaves reset half a reference cycle before restart falls (rtl/vioquad_logic.sv)
    for tr in [t for t in b.fell("restart") if t in hold_falls or any(abs(t - th) < 1e-6 for th in hold_falls)]:
        assert any(abs(tr - tp - 0.5 / pl.F_REF * 1e6) < 1e-4 for tp in b.fell("pfd_rst")), \
            f"restart fell at {tr:.4f} us without the PFD's reset falling half a reference cycle before"
    assert not int(dut.cal_en.value), "front end left on"
    dut._log.info("ready at %.1f us: DM %d, CM %d, DAC %d", b.rose("ready")[0], int(dut.dm.value),
                  int(dut.cm.value), dac)


@cocotb.test()
async def test_band_search_fractional(dut):
    """Band search at the ratio's ends (25.6, 26.56) picks the table's band, and the MASH in
    fractional mode keeps lock for 30 windows (CM override: no calibration)."""
    plant = pl.Plant()
    b = Bench(dut, plant)
    await b.start()
    await b.write(R_CMOVR, 0x80 | 16)
    for ratio in (25.6, 26.56):
        await b.set_ratio(ratio)
        t0 = now_us()
        err = await to_ready(b, 300)
        assert err == 0, f"ratio {ratio}: errors {err:#04x}"
        check_band(b, int(dut.dm.value))
        await b.wait_us(30 * WIN_US)
        assert int(dut.lock.value) and int(dut.ready.value), f"ratio {ratio}: lock lost in fractional mode"
        assert not b.fell("lock", t0 + 1), f"ratio {ratio}: lock fell at {b.fell('lock', t0 + 1)}"
        sigma = await b.read(R_SIGMA)
        sigma = sigma - 256 if sigma > 127 else sigma
        assert abs(sigma) <= 2, f"Sigma {sigma}"


@cocotb.test()
async def test_no_clock_in_band_search(dut):
    """DR-8: a stopped divider from the start: band search times out at its first window with
    'no clock', the sequence stops (FAIL), the pump stays held."""
    plant = pl.Plant()
    plant.stop_div = True
    b = Bench(dut, plant)
    await b.start()
    ok = await b.wait_value("restart", 0, 20)
    assert ok, "band search never started"
    t0 = now_us()
    await b.wait_us(10)
    st, err = await b.read(R_STATE), await b.read(R_ERR)
    assert st == S_FAIL, f"state {st} 10 us after band search began with no clock"
    assert err & E_BS_NOCLK, f"errors {err:#04x}: no band-search no-clock"
    assert int(dut.hold.value) and not int(dut.ready.value) and not int(dut.lock.value)


@cocotb.test()
async def test_stopped_div_when_locked(dut):
    """DR-8: a divider that stops while ready: lock falls within two windows (no clock), ready
    with it; the one re-run's band search then times out and the sequence stops."""
    plant = pl.Plant()
    b = Bench(dut, plant)
    await b.start()
    await b.write(R_CMOVR, 0x80 | 16)
    assert await to_ready(b, 300) == 0
    await b.wait_us(5)
    plant.stop_div = True
    t0 = now_us()
    ok = await b.wait_value("lock", 0, 2 * WIN_US + 0.1)
    assert ok, "lock still high two windows after div stopped"
    await b.wait_us(0.015)
    assert not int(dut.ready.value), "ready still high two cycles after lock fell"
    dut._log.info("lock fell %.2f us after div stopped", now_us() - t0)
    await b.wait_us(12)
    st, err = await b.read(R_STATE), await b.read(R_ERR)
    assert st == S_FAIL and err & E_BS_NOCLK, f"state {st}, errors {err:#04x}"


@cocotb.test()
async def test_offset_10mhz_not_locked(dut):
    """DR-8: a loop settled 10 MHz beside its target (2460 ppm, within the old detector's
    +-1 in 256) is never judged locked; the lock wait times out (105 us)."""
    plant = pl.Plant(f_offset=10e6)
    b = Bench(dut, plant)
    await b.start()
    await b.write(R_CMOVR, 0x80 | 16)
    ok = await b.wait_value("hold", 0, 80)
    assert ok, "loop never released"
    t0 = now_us()
    await b.wait_us(112)
    assert not b.rose("lock"), f"judged locked at {b.rose('lock')} us with a 10 MHz offset"
    st, err = await b.read(R_STATE), await b.read(R_ERR)
    assert st == S_FAIL and err & E_LOCK_TO, f"state {st}, errors {err:#04x}: no lock time-out"


@cocotb.test()
async def test_slipping_loop(dut):
    """DR-8: while ready, the bands drift until the target lies 2 MHz beyond the varactor's
    reach (500 ppm, a slip of one divider cycle in 7.8 windows): lock and ready fall, the one
    re-run from band search finds the new band and gets ready again; a second slip ends in FAIL."""
    plant = pl.Plant()
    b = Bench(dut, plant)
    await b.start()
    await b.write(R_CMOVR, 0x80 | 16)
    assert await to_ready(b, 300) == 0
    dm0 = int(dut.dm.value)

    def drift_beyond(dm):
        f_t = plant.ratio * pl.F_REF
        f_top = plant.fgrid[dm].max() + plant.f_pull(dm, 16) + plant.f_drift
        return f_t - 2e6 - f_top           # the band's top lands 2 MHz below the target

    plant.f_drift += drift_beyond(dm0)
    t0 = now_us()
    ok = await b.wait_value("lock", 0, 80)
    assert ok, "a loop slipping at 500 ppm kept lock for 80 us"
    t_loss = now_us() - t0
    await b.wait_us(0.015)
    assert not int(dut.ready.value), "ready still high two cycles after lock fell"
    dut._log.info("lock lost %.1f us after the drift", t_loss)
    err = await to_ready(b, 200)
    assert err == 0, f"errors {err:#04x} after the re-run"
    dm1 = int(dut.dm.value)
    assert dm1 != dm0, "the re-run kept the slipping band"
    check_band(b, dm1)
    plant.f_drift += drift_beyond(dm1)
    ok = await b.wait_value("lock", 0, 80)
    assert ok, "second slip not seen"
    await b.wait_us(1)
    st, err = await b.read(R_STATE), await b.read(R_ERR)
    assert st == S_FAIL and err & E_RELOCK, f"second loss: state {st}, errors {err:#04x}"


@cocotb.test()
async def test_cal_dead_front_end(dut):
    """DR-9: a dead front end (vpd = 0, comparator offset -5 mV): no trip down to DAC 0, the
    'no trip' error, code 16 kept, the front end off, and ready after the second band search."""
    plant = pl.Plant(vpd=[0.0] * 32, v_os=-5e-3)
    b = Bench(dut, plant)
    await b.start()
    err = await to_ready(b, 600)
    assert err == E_NOTRIP, f"errors {err:#04x}, expected no trip alone"
    assert int(dut.cm.value) == 16 and not int(dut.cal_en.value)
    assert await b.read(R_DAC) == 0, "the DAC did not reach level 0"
    await check_cal(b, "notrip")                     # the pick found no trip: gain 3
    on = b.rose("cal_en")
    off = b.fell("cal_en", on[0])
    dur = off[0] - on[0]
    assert 205 < dur < 215, f"calibration lasted {dur:.1f} us, 64 levels x 32 codes x 102.4 ns = 210 us" \
                            " and 1.2 us of settling and gain pick"


@cocotb.test()
async def test_cal_saturated_front_end(dut):
    """DR-9, RP-3: a front end whose peak (0.85 V) lies above the DAC's full scale trips at the
    top level: the 'saturated' error, code 16 kept, ready."""
    plant = pl.Plant(vpd=pl.synthetic_vpd(peak=0.85))
    b = Bench(dut, plant)
    await b.start()
    err = await to_ready(b, 400)
    assert err == E_SAT, f"errors {err:#04x}, expected saturated alone"
    assert int(dut.cm.value) == 16 and not int(dut.cal_en.value)
    assert await b.read(R_DAC) == 63
    await check_cal(b, "sat")                        # code 16 lies low (0.34 V): gain 3


@cocotb.test()
async def test_cal_offset_front_end(dut):
    """DR-9: a comparator offset of +60 mV only moves the DAC level of the trip (about 5 LSB);
    the kept code is still the table's peak (a synthetic table with a resolvable peak)."""
    plant = pl.Plant(vpd=pl.synthetic_vpd(), v_os=0.060)
    b = Bench(dut, plant)
    await b.start()
    err = await to_ready(b, 400)
    assert err == 0, f"errors {err:#04x}"
    assert int(dut.cm.value) == plant.expected_cm(), f"CM {int(dut.cm.value)}, peak {plant.expected_cm()}"
    dac = await b.read(R_DAC)
    nominal = pl.Plant(vpd=pl.synthetic_vpd()).expected_dac()
    assert abs(dac - plant.expected_dac()) <= 1 and dac - nominal >= 4, \
        f"DAC level {dac}: expected {plant.expected_dac()} (nominal {nominal})"


@cocotb.test()
async def test_cal_loss_of_lock(dut):
    """DR-9: the loop is upset (its lock point 30 MHz off) 20 us into the calibration sweep:
    lock falls, the sweep stops, code 16 is restored and the front end is off on the next
    cycle; band search, lock and ready follow at code 16 with the 'lost lock' error."""
    plant = pl.Plant()
    b = Bench(dut, plant)
    await b.start()
    ok = await b.wait_value("cal_en", 1, 150)
    assert ok, "calibration never started"
    await b.wait_us(20)
    plant.f_offset = 30e6
    ok = await b.wait_value("lock", 0, 20)
    assert ok, "the upset loop kept lock"
    t_loss = now_us()
    await b.wait_us(0.02)
    assert not int(dut.cal_en.value), "front end still on after the loss of lock"
    await b.wait_us(0.01)
    assert int(dut.cm.value) == 16, f"CM code {int(dut.cm.value)} after the loss of lock, expected 16"
    plant.f_offset = 0.0
    err = await to_ready(b, 200)
    assert err == E_LOST, f"errors {err:#04x}, expected lost lock alone"
    assert int(dut.cm.value) == 16
    off = [t for t in b.fell("cal_en") if t >= t_loss - 0.01]
    assert off and off[0] - t_loss < 0.015, "cal_en did not fall with lock"


@cocotb.test()
async def test_ratio_write_while_ready(dut):
    """DR-9: a ratio write while ready (26 -> 26.4, fractional) drops ready at once, re-runs the
    whole sequence with the CM code back at 16 until calibration, and ends ready at the new
    ratio in the table's band, the MASH dividing by 26.4 (lock held 20 windows)."""
    plant = pl.Plant()
    b = Bench(dut, plant)
    await b.start()
    assert await to_ready(b, 400) == 0
    dm26 = int(dut.dm.value)
    t0 = now_us()
    await b.set_ratio(26.4)
    assert b.fell("ready", t0) and b.fell("ready", t0)[0] - t0 < 0.05, "ready did not drop on the write"
    ok = await b.wait_value("restart", 0, 30)
    assert ok
    assert int(dut.cm.value) == 16, f"band search re-run with CM {int(dut.cm.value)}, not 16"
    err = await to_ready(b, 400)
    assert err == 0, f"errors {err:#04x}"
    check_band(b, int(dut.dm.value))
    assert int(dut.dm.value) != dm26, "same band at 26.0 and 26.4"
    await check_cal(b)
    await b.wait_us(20 * WIN_US)
    assert int(dut.ready.value), "lock lost at 26.4"


async def cal_on_transistor_table(dut, corner):
    """The calibration on the transistor front end's table at CORNER (model/tables/vpd_CORNER.csv,
    from the `model` bench's run): the noise-free search on the table agrees with the model bench's
    own cm_cal run, and the logic, closed around the plant with the comparator's noise, picks the
    same gain and keeps a code the search cannot tell from it at the DAC's resolution (check_cal).
    The run's kept code is the search's kept code (the CI run of 1b6a75a, which the tables are from,
    ran the climb)."""
    plant = pl.Plant(corner=corner)
    fe, e = plant.fe, plant.expected_cal()
    run = (fe["kept_code"], fe["kept_dac"], fe["gain"])
    assert run == (e["code"], e["dac"], e["gain"]), \
        f"{corner}: the plant's search gives {e}, the model bench kept {fe['kept_code']} at " \
        f"{fe['kept_dac']}, gain {fe['gain']}"
    b = Bench(dut, plant)
    await b.start()
    err = await to_ready(b, 500)
    assert err == 0, f"{corner}: errors {err:#04x}"
    code, dac, gain = await check_cal(b)
    dut._log.info("%s: gain %d, kept CM %d at DAC %d (noise-free %d at %d, first trip %d at %d; the model "
                  "bench's %d at %d); L(1 MHz) %.2f dBc/Hz there, lowest %.2f at code %d", corner, gain, code,
                  dac, e["code"], e["dac"], e["first_code"], e["first_dac"], fe["kept_code"], fe["kept_dac"],
                  fe["pn1m"][code], fe["pn1m"].min(), fe["pn_best_code"])


@cocotb.test()
async def test_cal_transistor_tt(dut):
    """The calibration on the transistor front end's table at tt (gain 3)."""
    await cal_on_transistor_table(dut, "tt")


@cocotb.test()
async def test_cal_transistor_ss_hot(dut):
    """The calibration on the transistor front end's table at ss_hot (gain 3)."""
    await cal_on_transistor_table(dut, "ss_hot")


@cocotb.test()
async def test_cal_transistor_ff_cold(dut):
    """The calibration on the transistor front end's table at ff_cold (gain 2: gain 3 trips at
    the pick level)."""
    await cal_on_transistor_table(dut, "ff_cold")


def gain_steps(b, t0):
    """The gain codes cal_gain took from t0 on, in order (its value at t0 first)."""
    before = [v for t, v in b.log["cal_gain"] if t <= t0]
    return before[-1:] + [v for t, v in b.log["cal_gain"] if t > t0]


@cocotb.test()
async def test_cal_gain_every_trip(dut):
    """RP-3: a front end whose vpd at CM code 16 lies above the pick level at every gain (0.61 V
    against 0.57 V on the ideal DAC; the peak 0.72 V is under full scale): the pick strobes gains
    3, 2, 1, 0 at code 16, keeps gain 0, and the sweep at gain 0 finds the peak with no error."""
    plant = pl.Plant(vpd=pl.synthetic_vpd(peak=0.72, floor=0.60, width=2.0))
    b = Bench(dut, plant)
    await b.start()
    ok = await b.wait_value("cal_en", 1, 150)
    assert ok, "calibration never started"
    t_on = now_us()
    err = await to_ready(b, 400)
    assert err == 0, f"errors {err:#04x}"
    steps = gain_steps(b, t_on)
    assert steps == [3, 2, 1, 0], f"gain codes during the pick {steps}, expected 3, 2, 1, 0"
    code, _, gain = await check_cal(b)
    assert gain == 0 and code == 19, f"gain {gain}, CM {code}: expected gain 0, the peak at 19"


@cocotb.test()
async def test_cal_gain_trips_at_3(dut):
    """RP-3: a front end that trips at the pick level only at gain 3 (vpd at code 16 0.69 V at
    gain 3, 0.31 V at gain 2; each gain's table peaks at code 19, 0.85 V at gain 3, above full
    scale, 0.50 V at gain 2): the pick keeps gain 2, and the sweep at gain 2 finds the peak at the
    DAC level of gain 2's table, with no saturated exit."""
    tables = [pl.synthetic_vpd(peak=pk, floor=fl) for pk, fl in
              ((0.20, 0.05), (0.30, 0.10), (0.50, 0.20), (0.85, 0.60))]
    plant = pl.Plant(vpd=tables)
    b = Bench(dut, plant)
    await b.start()
    ok = await b.wait_value("cal_en", 1, 150)
    assert ok, "calibration never started"
    t_on = now_us()
    err = await to_ready(b, 400)
    assert err == 0, f"errors {err:#04x}"
    steps = gain_steps(b, t_on)
    assert steps == [3, 2], f"gain codes during the pick {steps}, expected 3, 2"
    code, dac, gain = await check_cal(b)
    assert gain == 2 and code == 19, f"gain {gain}, CM {code}: expected gain 2, the peak at 19"


@cocotb.test()
async def test_cal_flat_top_low_edge(dut):
    """R3-4: a front end with a flat top (vpd 0.504-0.508 V over codes 4..31, highest at code 20,
    as A_H2 on the class-D core) and a low edge (0.400, 0.440, 0.475, 0.497 V at codes 0..3), on
    the ideal DAC (LSB 11.9 mV): the sweep's first trip comes at level 42 (0.500 V) on code 31,
    the serpentine running 31..0 there; the climb at level 41 (0.488 V) from code 0 keeps code 3,
    the plateau's low edge, not the first trip's code (the first-trip rule kept 31)."""
    c = np.arange(32)
    vpd = np.where(c < 4, np.array([0.400, 0.440, 0.475, 0.497, 0.0])[np.minimum(c, 4)],
                   0.504 + 0.004 * np.exp(-((c - 20) / 8.0) ** 2))
    plant = pl.Plant(vpd=vpd)
    e = plant.expected_cal()
    assert (e["first_code"], e["first_dac"], e["code"], e["dac"]) == (31, 42, 3, 41), \
        f"the synthetic table does not give a first trip at 31 (level 42) and the edge at 3: {e}"
    b = Bench(dut, plant)
    await b.start()
    err = await to_ready(b, 400)
    assert err == 0, f"errors {err:#04x}"
    code, dac, gain = await check_cal(b)
    assert (code, dac, gain) == (3, 41, 3), f"kept CM {code} at DAC {dac}, gain {gain}: expected 3 at 41, gain 3"
