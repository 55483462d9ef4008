#!/usr/bin/env python3
"""vco_core drawn: the class-D pair, the DM and CM banks and their switches (blocks/vco_core.spice), placed
from the kit's own PCells (library SG13_dev) with the wiring drawn here.

    python3 layout/vco_core.py [OUT.gds]      (the klayout module; default build/layout/vco_core.gds)

Floorplan (x = 0 is the centre line; um; y grows toward the coil):
  - la's spine on the left, lb's on the right (TopMetal1 + TopMetal2, 10 um): every tank capacitor's top
    plate (TopMetal1) runs straight into its spine, and the coil lands on both spines' top ends. The tank's
    circulating current (w C_d V ~ 2 pi x 4.07 GHz x 4.4 pF x 1.2 V ~ 135 mA peak) spreads over the spine.
  - the pair at the top, nearest the coil: each device in five segments of 25 fingers, interdigitated
    A B A B ... with a dummy at each end, la's drain bus above the row and lb's below it, so the two buses
    are the same shape turned by 180 deg; the gate capacitors in the corners that turn (upper right, lower
    left), the gate resistors beside the row.
  - below it the fixed capacitors, then the DM bits 4..0 and the CM bits 4..0, one row a bit: the two
    capacitors of a bit mirrored about the centre line, their switch on it, so na/nb (nc) meet at x = 0.
  - the switches' control lines run down the centre on Metal3 to the bottom edge (away from the tank
    nodes, which are on TopMetal1 and Metal5 over the rows' outer parts); ct on Metal4 at x = 0.
  - every row has its own vss rail (Metal1 over a substrate tap) to the ring outside the spines: the CM
    switches' return and the pair's sources reach the ring within one row.
GDS goes to build/ (never committed); plots/vco_core_layout.png is drawn by benches/plots.py from it.
"""
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers library "SG13_dev"

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = "la lb ct dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 vg vss".split()   # vco_core's .subckt line
L = dict(Activ=1, GatPoly=5, Cont=6, Metal1=8, Via1=19, Metal2=10, Via2=29, Metal3=30, Via3=49,
         Metal4=50, Via4=66, Metal5=67, TopVia1=125, TopMetal1=126, TopVia2=133, TopMetal2=134)
PITCH = 0.51             # finger pitch of the kit's nmos at l = 0.13 um
X_C = 34.0               # inner end of every bank capacitor: room for the switch, its pull-downs and rhighs
X_S = 86.0               # inner edge of the spines: the 49.6 um capacitors (bits DM 3 and both halves of DM 4) end
#                          at 83.6. With DM 4 in one 99.2 um piece (X_S 136) la and lb carried 260 fF each to vss,
#                          most of it TopMetal1's edges over the substrate (37 aF/um) along the top plates' runs
W_S = 10.0               # spine width: TopMetal1; TopMetal2 only where the coil lands (top 20 um)
X_R = X_S + W_S + 2.5    # inner edge of the vss ring (3 um of Metal1 + Metal2)
H_DM, H_CM, H_FIX = 12.0, 16.0, 18.0
H_DM4 = 20.0             # DM 4's row holds its two capacitor halves one above the other
DM_LINE = {4: -5.0, 3: -4.1, 2: -3.2, 1: -2.3, 0: -1.4}   # control lines on Metal3 (0.4 um, 0.9 pitch)
CM_LINE = {4: 5.0, 3: 4.1, 2: 3.2, 1: 2.3, 0: 1.4}        # ct's Metal4 and its vias keep x = 0 +- 1.2 free

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("vco_core")


def box(layer, x1, y1, x2, y2, purpose=0):
    top.shapes(ly.layer(L[layer], purpose)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(ly.layer(L[layer], 25)).insert(db.DText(text, x, y))


def place(pcell, x, y, rot=0, mirror=False, **params):
    """A kit PCell at (x, y), turned by rot degrees (0/90/180/270), mirrored about x first if asked."""
    cell = ly.create_cell(pcell, "SG13_dev", {k: v for k, v in params.items()})
    t = db.DTrans(rot // 90, mirror, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), t))
    return cell, t


def cap(x, y, rot, w, l):
    """cap_cmim w x l um placed as place() does; returns its top plate's TopMetal1 box (the kit's PCell
    draws it 0.42 um around its Vmim array, so it sits 0-0.54 um inside the MIM) and its Metal5 box."""
    cell, t = place("cmim", x, y, rot, w=f"{w:g}u", l=f"{l:g}u")
    def lbox(layer):
        return t * db.Region(cell.begin_shapes_rec(ly.find_layer(L[layer], 0))).bbox().to_dtype(ly.dbu)
    return lbox("TopMetal1"), lbox("Metal5")


def stack(x, y, bottom, topm, cols=2, rows=1, t1=(1, 1), t2=(1, 1)):
    """The kit's via_stack PCell from BOTTOM to TOPM, centred on (x, y)."""
    place("via_stack", x, y, b_layer=bottom, t_layer=topm, vn_columns=cols, vn_rows=rows,
          vt1_columns=t1[0], vt1_rows=t1[1], vt2_columns=t2[0], vt2_rows=t2[1])


def via1(x, y):
    """Via1 (0.19 um) with a Metal1 pad and a Metal2 pad of the least area (0.144 um2) around it."""
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def topvia2_array(x1, y1, x2, y2):
    """TopVia2 (0.9 um, 2.0 um pitch, 0.5 um inside both top metals) over a TopMetal1 + TopMetal2 box."""
    box("TopMetal1", x1, y1, x2, y2)
    box("TopMetal2", x1, y1, x2, y2)
    nx, ny = int((x2 - x1 - 1.0 - 0.9) // 2.0) + 1, int((y2 - y1 - 1.0 - 0.9) // 2.0) + 1
    ox = x1 + (x2 - x1 - (0.9 + 2.0 * (nx - 1))) / 2
    oy = y1 + (y2 - y1 - (0.9 + 2.0 * (ny - 1))) / 2
    for i in range(nx):
        for j in range(ny):
            box("TopVia2", ox + 2.0 * i, oy + 2.0 * j, ox + 2.0 * i + 0.9, oy + 2.0 * j + 0.9)


def nmos(x0, y0, w, ng):
    """The kit's nmos (l = 0.13 um) with its active's lower left at (x0, y0); returns (strip x's, gate x's,
    finger height). Strip k's Metal1 spans x0 + 0.07 + 0.51 k .. + 0.16; gate k spans x0 + 0.34 + 0.51 k .. + 0.13."""
    place("nmos", x0, y0, w=f"{w:g}u", l="0.13u", ng=ng)
    strips = [x0 + 0.07 + PITCH * k for k in range(ng + 1)]
    gates = [x0 + 0.34 + PITCH * k for k in range(ng)]
    return strips, gates, w / ng


def gate_bar(gates, y_bar, x_pad=None):
    """A poly bar 0.56 um tall joining the gates at y_bar (its lower edge), contacts at 0.34 um pitch over
    X_PAD (default: the gates' span, at least 0.5 um) and a Metal1 pad on them. Returns the pad's centre y."""
    x1, x2 = gates[0], gates[-1] + 0.13
    p1, p2 = x_pad or (x1, x2)
    if p2 - p1 < 0.5:                                   # one gate: widen the bar for a contact (Cnt in poly 0.07)
        c = (p1 + p2) / 2
        p1, p2 = c - 0.25, c + 0.25
    yc = y_bar + 0.28
    box("GatPoly", min(x1, p1), y_bar, max(x2, p2), y_bar + 0.56)
    x = p1 + 0.07
    while x + 0.16 <= p2 - 0.07 + 1e-9:
        box("Cont", x, yc - 0.08, x + 0.16, yc + 0.08)
        x += 0.34
    box("Metal1", p1 + 0.03, yc - 0.17, p2 - 0.03, yc + 0.17)
    return yc


def strip_to(xs, y_from, y_to):
    """Strip k's Metal1 (0.16 um) extended from y_from to y_to."""
    box("Metal1", xs, y_from, xs + 0.16, y_to)


def strip_via1(xs, y):
    """Via1 on strip k (its Metal1 widened to 0.21 um there: V1.c1)."""
    box("Metal1", xs - 0.025, y - 0.2, xs + 0.185, y + 0.2)
    box("Via1", xs - 0.015, y - 0.095, xs + 0.175, y + 0.095)


def vss_rail(y):
    """A row's vss rail: Metal1 1 um from ring to ring, over two substrate taps beside the centre."""
    box("Metal1", -X_R - 0.5, y, X_R + 0.5, y + 1.0)
    for x in (-30.0, 10.0):
        place("ptap1", x, y + 0.11, w="20u", l="0.78u")


# ------------------------------------------------------------------ the pair (vco_core XM1/XM2, XCA/XCB, XRA/XRB)
def pair(yp):
    """The pair's row with its active from yp to yp + 4; buses, gate lines and gate capacitors around it."""
    seg_w = 0.30 + PITCH * 25                          # 13.05 um: 25 fingers of 4 um, 100 um a segment
    gap = 0.5                                           # between actives (Activ spacing 0.21)
    n = 10
    x_row = -(2 * (1.32 + gap) + n * seg_w + (n - 1) * gap) / 2
    y_src, y_d = yp + 4.45, yp + 2.0                    # source bar, drain straps
    y_ga, y_gb, y_vg = yp - 1.4, yp - 2.2, yp - 17.0    # gate lines (Metal2, Metal3) and vg (Metal2)
    la_bus, lb_bus = (yp + 6.0, yp + 14.0), (yp - 13.0, yp - 5.0)
    # dummies at both ends: every strip and the gate on vss
    for xd in (x_row, -x_row - 1.32):
        st, gt, _ = nmos(xd, yp, 8, 2)                  # 4 um fingers, as the segments
        yc = gate_bar(gt, yp - 0.74, (xd + 0.30, xd + 1.02))
        for xs in st:
            strip_to(xs, yp + 3.9, y_src + 0.3)
        strip_to(st[0], yc, yp + 0.1)                   # the gate pad to the first strip: the gate on vss
        box("Metal1", st[0], yc - 0.17, st[0] + 0.5, yc + 0.17)
    x = x_row + 1.32 + gap
    for s in range(n):
        dev = "A" if s % 2 == 0 else "B"               # A: XM1 (la, ga), B: XM2 (lb, gb)
        st, gt, fw = nmos(x, yp, 100, 25)
        yc = gate_bar(gt, yp - 0.74)
        for k, xs in enumerate(st):
            if k % 2 == 0:                              # sources up to the bar
                strip_to(xs, yp + fw - 0.1, y_src + 0.3)
            else:                                       # drains: Via1 at mid height
                strip_via1(xs, y_d)
        box("Metal2", st[1] - 0.02, y_d - 0.145, st[-1] + 0.18, y_d + 0.145)
        for xg in (x + 2.5, x + 6.5, x + 10.5):         # the gate pad to its line, three stubs a segment
            if dev == "A":
                box("Metal1", xg - 0.105, y_ga - 0.145, xg + 0.105, yc)
                via1(xg, y_ga)
            else:
                box("Metal1", xg - 0.105, y_gb - 0.145, xg + 0.105, yc)
                via1(xg, y_gb)
                via2(xg, y_gb)
        for xv in (x + 3.3, x + 9.75):                  # the drain strap up (A) or down (B) on TopMetal1
            stack(xv, y_d, "Metal2", "TopMetal1", cols=4, rows=1, t1=(2, 1))
            if dev == "A":
                box("TopMetal1", xv - 1.05, y_d - 0.82, xv + 1.05, la_bus[0] + 0.5)
            else:
                box("TopMetal1", xv - 1.05, lb_bus[1] - 0.5, xv + 1.05, y_d + 0.82)
        x += seg_w + gap
    x_end = -x_row
    box("Metal1", -X_R - 0.5, y_src, X_R + 0.5, y_src + 0.3)                 # sources to the ring
    place("ptap1", x_row, y_src + 0.6, w=f"{-2 * x_row:.2f}u", l="0.78u")    # the row's substrate tie (LU.b: 20 um)
    box("Metal1", x_row + 0.14, y_src + 0.2, -x_row - 0.14, y_src + 1.3)
    box("Metal2", x_row, y_ga - 0.2, -x_row + 8.4, y_ga + 0.2)                # ga: A gates to XCA, XRA
    box("Metal3", x_row - 8.4, y_gb - 0.2, -x_row, y_gb + 0.2)                # gb: B gates to XCB, XRB
    topvia2_array(-X_S - 0.5, la_bus[0], x_end, la_bus[1])                   # la's drain bus to its spine
    topvia2_array(-x_end, lb_bus[0], X_S + 0.5, lb_bus[1])                    # lb's to its
    # gate capacitors 2.0 pF (36.5 um square): XCA ga-lb above la's bus on the right, XCB gb-la below lb's on
    # the left (the same 180 deg turn as the buses); each top plate comes down beside the row's end to its line
    ta, ma = cap(26.0, la_bus[1] + 2.0, 0, 36.5, 36.5)                      # XCA: top plate ga
    tb, mb = cap(-26.0, lb_bus[0] - 2.0, 180, 36.5, 36.5)                   # XCB: top plate gb
    x_g = x_end + 4.2                                                        # beside the row's end and the buses
    box("TopMetal1", ta.right - 2.0, ta.bottom, x_g + 2.0, ta.bottom + 2.0)
    box("TopMetal1", x_g - 2.0, y_ga - 1.05, x_g + 2.0, ta.bottom + 2.0)
    stack(x_g, y_ga, "Metal2", "TopMetal1", cols=2, rows=2, t1=(2, 2))
    box("TopMetal1", -x_g - 2.0, tb.top - 2.0, -(tb.left + 2.0), tb.top)
    box("TopMetal1", -x_g - 2.0, tb.top - 2.0, -x_g + 2.0, y_gb + 1.05)
    stack(-x_g, y_gb, "Metal3", "TopMetal1", cols=2, rows=2, t1=(2, 2))
    yc_a, yc_b = (ma.bottom + ma.top) / 2, (mb.bottom + mb.top) / 2
    box("Metal5", ma.right - 1.0, yc_a - 2.0, X_S - 2.0, yc_a + 2.0)        # lb: XCA's bottom plate to lb's spine
    stack(X_S - 3.0, yc_a, "Metal5", "TopMetal1", cols=2, rows=2, t1=(2, 2))
    box("TopMetal1", X_S - 4.05, yc_a - 1.05, X_S + 0.5, yc_a + 1.05)
    box("Metal5", -X_S + 2.0, yc_b - 2.0, mb.left + 1.0, yc_b + 2.0)        # la: XCB's bottom plate to la's spine
    stack(-X_S + 3.0, yc_b, "Metal5", "TopMetal1", cols=2, rows=2, t1=(2, 2))
    box("TopMetal1", -X_S - 0.5, yc_b - 1.05, -X_S + 4.05, yc_b + 1.05)
    # gate resistors 5.2 kOhm (rppd 0.5 x 10 um) beside the row ends: gate line above, vg line below
    x_rr = x_g + 4.0
    for xr, yl, lay in ((x_rr, y_ga, "Metal2"), (-x_rr, y_gb, "Metal3")):
        place("rppd", xr - 0.25, yp - 16.0, w="0.5u", l="10u")
        box("Metal1", xr - 0.23, yp - 6.0 + 0.13, xr + 0.23, yl + 0.145)      # top contact up to its gate line
        via1(xr, yl)
        if lay == "Metal3":
            via2(xr, yl)
        box("Metal1", xr - 0.23, y_vg - 0.145, xr + 0.23, yp - 16.0 - 0.13)   # bottom contact down to vg
        via1(xr, y_vg)
    box("Metal2", -x_rr - 0.2, y_vg - 0.2, x_rr + 0.2, y_vg + 0.2)
    label("Metal2", "vg", 0.0, y_vg)
    return la_bus, lb_bus


# ------------------------------------------------------------------ fixed capacitors (XSA, XSB, XCF)
def fixed_caps(y):
    vss_rail(y)
    tf, _ = cap(2.5, y + 3.0, 0, 11.26, 11.26)                               # XCF la-lb: top plate la; off x = 0,
    box("TopMetal1", -X_S - 0.5, y + 3.0, tf.left + 1.0, y + 5.0)             # where ct's Metal4 runs; la to its spine
    box("Metal5", 14.0, y + 3.0, X_S - 1.5, y + 5.0)                          # lb along Metal5 ...
    stack(X_S - 2.0, y + 4.0, "Metal5", "TopMetal1", cols=2, rows=2, t1=(2, 2))   # ... up to its spine
    box("TopMetal1", X_S - 3.05, y + 2.95, X_S + 0.5, y + 5.05)
    for sgn in (-1, 1):                                                      # XSA la-vss, XSB lb-vss (5.42 um)
        x0 = -(X_S - 2.0) if sgn < 0 else X_S - 2.0 - 5.42                  # beside the spine
        ts, _ = cap(x0, y + 8.0, 0, 5.42, 5.42)
        box("TopMetal1", ts.left + 1.0 if sgn < 0 else ts.right - 1.0, ts.bottom, sgn * (X_S + 0.5), ts.top)
        xv = x0 + 2.71
        box("Metal5", xv - 0.5, y + 6.0, xv + 0.5, y + 7.6)                   # the bottom plate down to the rail
        stack(xv, y + 6.2, "Metal1", "Metal5", cols=3, rows=1)
        box("Metal1", xv - 0.35, y + 0.5, xv + 0.35, y + 6.3)


# ------------------------------------------------------------------ DM bit (XCA_i, XCB_i, XS_i, XPA/XPB, XRA/XRB)
def dm_bit(i, y):
    k = 2 ** i
    vss_rail(y)
    ng = 2 * k                                          # 8 um a LSB in 4 um fingers
    ws = 0.30 + PITCH * ng
    xs0 = -ws / 2
    st, gt, fw = nmos(xs0, y + 4.0, 8 * k, ng)         # XS_i: even strips na, odd strips nb
    xa0, xb0 = xs0 - 1.11, -xs0 + 0.30                 # pull-downs beside it, 0.3 um of field between actives
    sa, ga_, _ = nmos(xa0, y + 4.0, 1, 1)              # XPA_i: strip 1 na, strip 0 vss
    sb, gb_, _ = nmos(xb0, y + 4.0, 1, 1)              # XPB_i: strip 0 nb, strip 1 vss
    yc = gate_bar([ga_[0]] + gt + [gb_[0]], y + 3.26, (xa0 + 0.45, xb0 + 0.36))
    via1(0.0, yc)                                       # dm_i: pad -> Metal2 -> its line
    box("Metal2", min(0.0, DM_LINE[i]) - 0.145, yc - 0.1, max(0.0, DM_LINE[i]) + 0.145, yc + 0.1)
    via2(DM_LINE[i], yc)
    y_na, y_nb, y_ct = y + 8.6, y + 6.0, y + 10.25
    for k_, xs in enumerate(st):
        if k_ % 2 == 0:
            strip_to(xs, y + 4.0 + fw - 0.1, y_na + 0.15)
        else:
            strip_via1(xs, y_nb)
    strip_to(sa[1], y + 4.9, y_na + 0.15)               # XPA's drain to na
    strip_to(sa[0], y + 0.5, y + 4.1)                   # XPA's source to the rail
    strip_to(sb[0], y + 4.9, y_nb + 0.2)                # XPB's drain to nb
    strip_via1(sb[0], y_nb)
    strip_to(sb[1], y + 0.5, y + 4.1)                   # XPB's source to the rail
    box("Metal1", -X_C + 1.65, y_na - 0.15, st[-1] + 0.16, y_na + 0.15)     # na: Metal1 bar to the left cap
    box("Metal2", st[1] - 0.02, y_nb - 0.145, X_C - 1.65, y_nb + 0.145)      # nb: Metal2 strap to the right cap
    stack(-X_C + 2.2, y_na, "Metal1", "Metal5", cols=3, rows=1)
    box("Metal5", -X_C + 0.5, y_na - 0.3, -X_C + 2.75, y_na + 0.3)
    stack(X_C - 2.2, y_nb, "Metal2", "Metal5", cols=3, rows=1)
    box("Metal5", X_C - 2.75, y_nb - 0.3, X_C - 0.5, y_nb + 0.3)
    # rhigh 50 kOhm (0.5 x 18 um) from na / nb to ct, lying along the row above the switch
    place("rhigh", -10.0, y + 10.0, rot=90, w="0.5u", l="18u")               # XRA_i: inner end ct, outer na
    place("rhigh", 10.0, y + 10.5, rot=270, w="0.5u", l="18u")               # XRB_i: inner end ct, outer nb
    for sgn in (-1, 1):
        xi = sgn * 9.72
        box("Via1", xi - 0.095, y_ct - 0.095, xi + 0.095, y_ct + 0.095)
    box("Metal2", -9.87, y_ct - 0.15, 9.87, y_ct + 0.15)
    via2(0.0, y_ct)
    box("Via3", -0.095, y_ct - 0.095, 0.095, y_ct + 0.095)
    box("Metal1", -28.41, y_na - 0.15, -28.15, y + 10.4)                     # XRA's outer end down to na
    box("Metal1", 28.15, y_nb - 0.2, 28.41, y + 10.4)                        # XRB's outer end down to nb
    strip_via1(28.2, y_nb)
    # the bit's capacitors, 6.2 x 6.2k um (59 fF a LSB), long side along the row
    halves = 2 if k == 16 else 1                        # bit 4 in two halves (m=2), the second above the first
    for h in range(halves):
        dy = 8.0 * h                                    # plates 0.6 um apart, top plates 1.7 (TM1.b 1.64)
        ta, ma = cap(-X_C, y + 3.4 + dy, 90, 6.2, 6.2 * k / halves)          # XCA_i: top plate la
        tb, mb = cap(X_C, y + 9.6 + dy, 270, 6.2, 6.2 * k / halves)          # XCB_i: top plate lb
        box("TopMetal1", -X_S - 0.5, ta.bottom, ta.left + 1.0, ta.top)        # top plates straight into the spines
        box("TopMetal1", tb.right - 1.0, tb.bottom, X_S + 0.5, tb.top)
    if halves == 2:                                     # the halves' bottom plates joined at the inner end
        box("Metal5", -X_C - 2.0, y + 2.8, -X_C + 0.6, y + 10.2 + 8.0)
        box("Metal5", X_C - 0.6, y + 2.8, X_C + 2.0, y + 10.2 + 8.0)


# ------------------------------------------------------------------ CM bit (XMA_j, XMB_j, XN_j, XVA_j, XVB_j)
def cm_bit(j, y):
    k = 2 ** j
    vss_rail(y)
    wn = 0.30 + PITCH * k
    xn0 = -wn / 2
    st, gt, fw = nmos(xn0, y + 2.5, 11.7 * k, k)       # XN_j: even strips nc, odd strips vss
    yc = gate_bar(gt, y + 2.5 + fw + 0.18, (xn0 + 0.30, -xn0 - 0.30) if k > 1 else None)
    x_pad = (min(-0.3, CM_LINE[j]), max(0.3, CM_LINE[j]))
    box("Metal1", -0.3, yc - 0.17, 0.3, yc + 0.17)
    via1(0.0, yc)                                       # cm_j: XN's gate -> its line
    box("Metal2", x_pad[0] - 0.145, yc - 0.1, x_pad[1] + 0.145, yc + 0.1)
    via2(CM_LINE[j], yc)
    y_nc, y_cm = y + 11.0, y + 1.75
    for k_, xs in enumerate(st):
        if k_ % 2 == 0:
            strip_via1(xs, y_nc)
        else:
            strip_to(xs, y + 0.5, y + 2.6)
    box("Metal2", -X_C + 1.65, y_nc - 0.145, X_C - 1.65, y_nc + 0.145)       # nc to both capacitors
    for sgn in (-1, 1):
        stack(sgn * (X_C - 2.2), y_nc, "Metal2", "Metal5", cols=3, rows=1)
        box("Metal5", sgn * (X_C - 2.75), y_nc - 0.3, sgn * (X_C - 0.5), y_nc + 0.3)
    halves = 2 if k == 16 else 1                        # bit 4 in two halves (m=2), the second below the first
    tcap = {-1: cap(-X_C, y + 9.2, 90, 3.6, 4.68 * k / halves)[0],           # XMA_j: top plate la
            1: cap(X_C, y + 12.8, 270, 3.6, 4.68 * k / halves)[0]}           # XMB_j: top plate lb
    if halves == 2:
        for sgn in (-1, 1):
            t2, _ = cap(-X_C, y + 3.0, 90, 3.6, 37.44) if sgn < 0 else cap(X_C, y + 6.6, 270, 3.6, 37.44)
            box("TopMetal1", -X_S - 0.5, t2.bottom, t2.left + 1.0, t2.top) if sgn < 0 else \
                box("TopMetal1", t2.right - 1.0, t2.bottom, X_S + 0.5, t2.top)
            box("Metal5", sgn * (X_C - 0.6), y + 2.4, sgn * (X_C + 2.0), y + 13.4)
    # the f0 share: XVA_j (gate la) left of the switch, XVB_j (gate lb) right, channels on cm_j
    wv = 0.30 + PITCH * k
    x_w = max(wn / 2 + 0.6, 6.0) + wv
    box("Metal2", -x_w, y_cm - 0.2, x_w, y_cm + 0.2)
    via2(CM_LINE[j], y_cm)
    for sgn in (-1, 1):
        x_in = max(wn / 2 + 0.6, 6.0)                   # clear of the control lines (|x| <= 5.2 on Metal3)
        xv0 = -(x_in + wv) if sgn < 0 else x_in
        sv, gv, fv = nmos(xv0, y + 2.5, 5.85 * k, k)
        for xs in sv:
            strip_to(xs, y + 1.6, y + 2.6)
        box("Metal1", sv[0], y + 1.6, sv[-1] + 0.16, y + 1.9)
        via1(sv[0] + 0.08, y_cm)
        ycv = gate_bar(gv, y + 2.5 + fv + 0.18, None)
        xl = gv[0] + 0.065 if sgn < 0 else gv[-1] + 0.065                  # the la / lb via on the outer gate
        stack(xl, ycv, "Metal1", "TopMetal1", cols=3, rows=1, t1=(1, 1))
        tc = tcap[sgn]                                  # up to the capacitor's top plate, under nc's strap
        x_cap = tc.right - 1.0 if sgn < 0 else tc.left + 1.0
        box("TopMetal1", min(xl, x_cap) - 0.82, ycv - 0.82, max(xl, x_cap) + 0.82, tc.bottom + 1.0)
    box("TopMetal1", -X_S - 0.5, tcap[-1].bottom, tcap[-1].left + 1.0, tcap[-1].top)
    box("TopMetal1", tcap[1].right - 1.0, tcap[1].bottom, X_S + 0.5, tcap[1].top)


def build():
    y = 0.0
    rows = []
    for j in range(5):
        cm_bit(j, y)
        rows.append(("cm", j, y))
        y += H_CM
    for i in range(5):
        dm_bit(i, y)
        rows.append(("dm", i, y))
        y += H_DM4 if i == 4 else H_DM
    fixed_caps(y)
    y += H_FIX
    yp = y + 54.0
    pair(yp)
    y_top = yp + 54.0
    # spines, from the lowest capacitor to the coil's end: TopMetal1, and TopMetal2 where the coil lands
    for x1 in (-X_S - W_S, X_S):
        box("TopMetal1", x1, 2.0, x1 + W_S, y_top)
        topvia2_array(x1, y_top - 20.0, x1 + W_S, y_top)
    label("TopMetal2", "la", -X_S - W_S / 2, y_top - 2.0)
    label("TopMetal2", "lb", X_S + W_S / 2, y_top - 2.0)
    # ct: Metal4 down the centre line from its pad above la's bus to the lowest DM row
    y_dm0 = rows[5][2]
    box("Metal4", -0.5, y_dm0 + 9.5, 0.5, yp + 20.0)
    stack(0.0, yp + 20.0, "Metal4", "TopMetal2", cols=2, rows=2, t1=(2, 2))
    label("TopMetal2", "ct", 0.0, yp + 20.0)
    # the control lines: from each bit's gate down to the bottom edge
    for kind, b, yr in rows:
        xl = DM_LINE[b] if kind == "dm" else CM_LINE[b]
        y_gate = yr + (3.54 if kind == "dm" else 2.5 + 11.7 + 0.46)
        box("Metal3", xl - 0.2, -3.0, xl + 0.2, y_gate + 0.145)
        label("Metal3", f"{kind}{b}", xl, -2.5)
    # the vss ring outside the spines: Metal1 + Metal2 with Via1 every 2 um
    for sgn in (-1, 1):
        x1, x2 = sorted((sgn * X_R, sgn * (X_R + 3.0)))
        box("Metal1", x1, -4.0, x2, y_top)
        box("Metal2", x1, -4.0, x2, y_top)
        yv = -3.5
        while yv < y_top - 0.5:
            for xv in (x1 + 0.6, x1 + 1.5, x1 + 2.4):
                box("Via1", xv - 0.095, yv - 0.095, xv + 0.095, yv + 0.095)
            yv += 2.0
    box("Metal1", -X_R - 3.0, -4.0, X_R + 3.0, -3.0)
    label("Metal1", "vss", X_R + 1.5, -3.5)
    return y_top


if __name__ == "__main__":
    build()
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "vco_core.gds")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    print(f"wrote {out}", file=sys.stderr)
