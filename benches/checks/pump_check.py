#!/usr/bin/env python3
"""Short checks of bias, pfd, cp and lpf at one corner (VIOQUAD_CORNER, tt by default).

Prints `name = value` lines (SI units):
  pfd_reset_s             overlap of up and dn (both high) with ref and div in phase, pfd driving the cp
  cp_iup_A_<v>, cp_idn_A_<v>, cp_mismatch_<v>
                          UP and DN currents into vctrl, vctrl held at v = 0.3, 0.6, 0.9 V by a source;
                          mismatch = (Iup - Idn) / mean
  cp_bleed_A              current the pump sinks from vctrl with neither pulse on (vctrl 0.6 V)
  cp_icp_A_trim<code>     mean of Iup and Idn at vctrl 0.6 V for each trim code
  cp_icp_r1_V             Icp (trim 00) times R1 (the filter's resistor, measured alone)
  hold_vctrl_V, hold_err_V, hold_err_up_V
                          vctrl in hold through bias's vmid and the filter: idle, and with UP on
  bias_ib_A_<line>        each line's current, copied by a w=4u l=1u NMOS at the line's own VDS
  bias_vmid_V             vmid with the pump in hold on the filter
  su_1ns_ib_A, su_100us_ib_A, su_*_vmid_V
                          line current and vmid at the end of a vdd ramp of 1 ns (run 2 us) and of
                          100 us (run 110 us)
  bias_supply_A, cp_supply_A, supply_A
                          supply currents of bias (its lines' copies not counted), cp and both, with
                          both pulses off and vctrl held at 0.6 V; bias_pd_supply_A with pd high
Each run is one ngspice process; a failed run or measure raises and exits non-zero.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

WD = spice.workdir("build/pump")
CELLS = ["bias", "pfd", "cp", "lpf"]
VCTRL = (0.3, 0.6, 0.9)


def deck(body, control):
    h = spice.header(WD)
    n = spice.netlist(WD, CELLS)
    return (f"* pump_check\n.include {h}\n.include {n}\n"
            f"vdd vdd 0 {{vdd}}\n{body}\n.control\n{control}\n.endc\n.end\n")


# An ideal 20 uA line into its own diode, as blocks/README.md asks of a block's own bench.
IB = "iib vdd ib 20u\nXIB ib ib 0 0 sg13_lv_nmos w=4u l=1u\n"


def logic(name, level):
    return f"v{name} {name} 0 {level}\n"


def pump_dc():
    """UP, DN, bleed at three vctrl; Icp at each trim code; Icp*R1."""
    body = IB + "".join(logic(n, 0) for n in ("up", "dn", "t1", "t0", "hold"))
    body += "vupb upb 0 {vdd}\nvdnb dnb 0 {vdd}\nvm vmid 0 {vdd/2}\nvc vctrl 0 0.6\n"
    body += "Xc up upb dn dnb ib t1 t0 hold vmid vctrl vdd 0 cp\n"
    body += "XR1 r1 0 0 rppd w=1u l=44.5u\nvr1 r1 0 1\n"       # R1 exactly as in blocks/lpf.spice
    c = ["op", "let r1 = -1/i(vr1)", "print r1", "let vddv = v(vdd)", "set vh = \"$&vddv\""]

    def state(u, d):
        return [f"alter vup dc={u}*$vh", f"alter vupb dc={1 - u}*$vh",
                f"alter vdn dc={d}*$vh", f"alter vdnb dc={1 - d}*$vh"]
    for v in VCTRL:
        tag = f"{v:.1f}".replace(".", "p")
        c += [f"alter vc dc={v}"] + state(0, 0) + ["op", "let i0 = i(vc)", "set i0v = \"$&i0\""]
        c += state(1, 0) + ["op", f"let cp_iup_A_{tag} = i(vc) - $i0v", f"set iu = \"$&cp_iup_A_{tag}\"", f"print cp_iup_A_{tag}"]
        c += state(0, 1) + ["op", f"let cp_idn_A_{tag} = $i0v - i(vc)",
                            f"let cp_mismatch_{tag} = 2*($iu - cp_idn_A_{tag})/($iu + cp_idn_A_{tag})",
                            f"print cp_idn_A_{tag}", f"print cp_mismatch_{tag}"]
        if v == 0.6:
            c += [f"let cp_bleed_A = -$i0v", "print cp_bleed_A"]
    c += ["alter vc dc=0.6"]
    for t1, t0 in ((0, 0), (0, 1), (1, 0), (1, 1)):
        code = f"{t1}{t0}"
        c += [f"alter vt1 dc={t1}*$vh", f"alter vt0 dc={t0}*$vh"] + state(0, 0)
        c += ["op", "let i0 = i(vc)", "set i0v = \"$&i0\""] + state(1, 0)
        c += ["op", "let iu = i(vc) - $i0v", "set iuv = \"$&iu\""] + state(0, 1)
        c += ["op", f"let cp_icp_A_trim{code} = ($iuv + $i0v - i(vc))/2", f"print cp_icp_A_trim{code}"]
        if code == "00":
            c += [f"set icp = \"$&cp_icp_A_trim00\""]
    c += ["alter vt1 dc=0", "alter vt0 dc=0", "op", "let vr = -1/i(vr1)",
          "let cp_icp_r1_V = $icp * vr", "print cp_icp_r1_V"]
    return spice.run(deck(body, "\n".join(c)), WD, "pump_dc")


def pfd_reset():
    """ref and div in phase: the overlap of up and dn is the reset pulse the pump sees."""
    body = IB + "vref ref 0 pulse(0 {vdd} 2n 30p 30p 3.17n 6.4n)\n"
    body += "vdiv div 0 pulse(0 {vdd} 2n 30p 30p 3.17n 6.4n)\n"
    body += "vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)\n"
    body += "Xp ref div rst up upb dn dnb vdd 0 pfd\n"
    body += logic("t1", 0) + logic("t0", 0) + logic("hold", 0)
    body += "vm vmid 0 {vdd/2}\nvc vctrl 0 0.6\n"
    body += "Xc up upb dn dnb ib t1 t0 hold vmid vctrl vdd 0 cp\n"
    body += ".tran 2p 16n\n"
    body += ".meas tran pfd_reset_s trig v(up) val={vdd/2} rise=2 targ v(up) val={vdd/2} fall=2\n"
    body += ".meas tran pfd_dn_s trig v(dn) val={vdd/2} rise=2 targ v(dn) val={vdd/2} fall=2\n"
    body += ".meas tran pfd_ck2q_s trig v(ref) val={vdd/2} rise=2 targ v(up) val={vdd/2} rise=2\n"
    return spice.run(deck(body, "run"), WD, "pfd_reset")


BIAS_LOAD = "".join(
    f"XL{k} a{k} {ln} 0 0 sg13_lv_nmos w=4u l=1u\nE{k} e{k} 0 {ln} 0 1\nVL{k} e{k} a{k} 0\n"
    for k, ln in enumerate(("ib_cp", "ib_cml", "ib_hdr", "ib_cal")))


def bias_dc_hold():
    """Bias lines, vmid, power, pd; then hold through vmid and the filter."""
    body = "vpd pd 0 0\nXb vdd 0 pd ib_cp ib_cml ib_hdr ib_cal vmid bias\n" + BIAS_LOAD
    body += logic("up", 0) + logic("dn", 0) + logic("t1", 0) + logic("t0", 0)
    body += "vupb upb 0 {vdd}\nvdnb dnb 0 {vdd}\nvhold hold 0 {vdd}\n"
    body += "Xc up upb dn dnb ib_cp t1 t0 hold vmid vctrl vdd 0 cp\nXl vctrl vtune 0 lpf\n"
    body += "rdc vtune 0 1e12\n"
    c = ["op", "let vddv = v(vdd)", "set vh = \"$&vddv\""]
    for k, ln in enumerate(("cp", "cml", "hdr", "cal")):
        c += [f"let bias_ib_A_{ln} = i(vl{k})", f"print bias_ib_A_{ln}"]
    c += ["let bias_vmid_V = v(vmid)", "print bias_vmid_V",
          "let hold_vctrl_V = v(vctrl)", "print hold_vctrl_V",
          "let hold_err_V = v(vctrl) - v(vmid)", "print hold_err_V",
          "let bias_supply_A = -i(vdd) - i(vl0) - i(vl1) - i(vl2) - i(vl3)",
          "alter vup dc=$vh", "alter vupb dc=0", "op",
          "let hold_err_up_V = v(vctrl) - $vh/2", "print hold_err_up_V"]
    return spice.run(deck(body, "\n".join(c)), WD, "bias_dc_hold")


def supply():
    """bias and cp on their own supplies, both pulses off, vctrl held at 0.6 V."""
    body = "vddb vddb 0 {vdd}\nvpd pd 0 0\nXb vddb 0 pd ib_cp ib_cml ib_hdr ib_cal vmid bias\n" + BIAS_LOAD
    body += logic("up", 0) + logic("dn", 0) + logic("t1", 0) + logic("t0", 0) + logic("hold", 0)
    body += "vupb upb 0 {vdd}\nvdnb dnb 0 {vdd}\nvc vctrl 0 0.6\n"
    body += "Xc up upb dn dnb ib_cp t1 t0 hold vmid vctrl vdd 0 cp\n"
    c = ["op", "let bias_supply_A = -i(vddb)", "print bias_supply_A",
         "let cp_supply_A = -i(vdd)", "print cp_supply_A",
         "let supply_A = -i(vdd) - i(vddb)", "print supply_A",
         "alter vpd dc=1.2", "op", "let bias_pd_supply_A = -i(vddb)", "print bias_pd_supply_A"]
    return spice.run(deck(body, "\n".join(c)), WD, "supply")


def startup(ramp, tstop, tag):
    body = "vpd pd 0 0\nXb vddr 0 pd ib_cp ib_cml ib_hdr ib_cal vmid bias\n"
    body += BIAS_LOAD
    body += f"vramp vddr 0 pwl(0 0 {ramp} {{vdd}})\n"
    step = 1e-9 if ramp < 1e-6 else ramp / 2000
    body += f".tran {step:.3g} {tstop} uic\n"
    body += f".meas tran su_{tag}_ib_A find i(vl0) at={tstop * 0.999:.4g}\n"
    body += f".meas tran su_{tag}_vmid_V find v(vmid) at={tstop * 0.999:.4g}\n"
    body += f".meas tran su_{tag}_t20_s when i(vl0)=19u rise=1\n"
    return spice.run(deck(body, "run"), WD, f"startup_{tag}")


def main():
    out = []
    log = pump_dc()
    for v in VCTRL:
        tag = f"{v:.1f}".replace(".", "p")
        out += [f"cp_iup_A_{tag}", f"cp_idn_A_{tag}", f"cp_mismatch_{tag}"]
    out += ["cp_bleed_A"] + [f"cp_icp_A_trim{c}" for c in ("00", "01", "10", "11")] + ["cp_icp_r1_V"]
    res = {n: spice.meas(log, n) for n in out}
    log = pfd_reset()
    for n in ("pfd_reset_s", "pfd_dn_s", "pfd_ck2q_s"):
        res[n] = spice.meas(log, n)
    log = bias_dc_hold()
    for n in ("bias_ib_A_cp", "bias_ib_A_cml", "bias_ib_A_hdr", "bias_ib_A_cal", "bias_vmid_V",
              "hold_vctrl_V", "hold_err_V", "hold_err_up_V"):
        res[n] = spice.meas(log, n)
    log = supply()
    for n in ("bias_supply_A", "cp_supply_A", "supply_A", "bias_pd_supply_A"):
        res[n] = spice.meas(log, n)
    for ramp, tstop, tag in ((1e-9, 2e-6, "1ns"), (100e-6, 110e-6, "100us")):
        log = startup(ramp, tstop, tag)
        for n in (f"su_{tag}_ib_A", f"su_{tag}_vmid_V", f"su_{tag}_t20_s"):
            res[n] = spice.meas(log, n)
    print(f"corner = {spice.corner()['name']}")
    for n, v in res.items():
        print(f"{n} = {v:.6g}")


if __name__ == "__main__":
    main()
