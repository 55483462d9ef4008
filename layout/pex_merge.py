#!/usr/bin/env python3
"""The drawn core's extracted netlist with its parallel fingers merged: what the benches simulate.

    python3 layout/pex_merge.py build/extracted/vco_core.spice build/layout/vco_core_pex.spice [--schematic blocks/vco_core.spice]

Magic writes every finger as a device of its own (the pair alone is 250 of vco_core's 419 MOSFETs), and
a PSP instance costs the same whatever its width: the tank bench's points took 140-150 s on that netlist
against ~25 s on the schematic (build/signoff/vco_core, 2026-12-23), which every oscillator bench would
pay. Fingers that share drain/source (in either order), gate, bulk, length and finger width are one
device of ng fingers: w and ng add, and so do ad, as, pd and ps, which the kit's sg13_lv_nmos takes as
the device's totals when they are given (its model file: "if as is given externally, no adjustment for
ng is done"). A finger written source-first has its ad/as and pd/ps swapped as it is turned round.
Every other line (capacitors, resistors, the wiring's C, the floating nodes' shunts) is kept as it is,
so the netlist holds all of Magic's capacitance. Generated in build/ by `make layout`; never committed.

With --schematic, every device takes its schematic name, found by its nets, model and size, so that the
benches which reach into the core by name (the F2 sweep's flicker steps on XM1 / XM2, the gate-bias
bench's XRA / XRB) find the same devices. A resistor's terminals are written in the schematic's order.
A schematic device with m = 2 has two drawn halves, XMA4 and XMA4_b. A schematic device that no drawn
device matches, or one matched twice, is an error, as is a drawn device that matches none; only a dummy
(every terminal on one net: the pair's) may stand without one, and is named XD0, XD1, ...
"""
import collections
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
NUM = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    m = NUM.match(text)
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SCALE[m.group(2).lower()[:1]]


def merge(lines):
    out, groups, order = [], collections.OrderedDict(), []
    for line in lines:
        f = line.split()
        if len(f) >= 6 and f[0][:1] in "Xx" and f[5] in MOS:
            d, g, s, b, model = f[1:6]
            p = dict(kv.split("=", 1) for kv in f[6:])
            if s < d:                                   # one orientation: ad/as, pd/ps turn with d/s
                d, s = s, d
                p["ad"], p["as"] = p.get("as", "0"), p.get("ad", "0")
                p["pd"], p["ps"] = p.get("ps", "0"), p.get("pd", "0")
            ng = int(value(p.get("ng", "1")))
            wf = value(p["w"]) / ng
            rest = tuple(sorted((k, v) for k, v in p.items() if k not in ("w", "ng", "ad", "as", "pd", "ps")))
            key = (d, g, s, b, model, round(wf * 1e9), rest)
            if key not in groups:
                groups[key] = dict(ng=0, w=0.0, ad=0.0, as_=0.0, pd=0.0, ps=0.0)
                order.append(key)
                out.append(key)                         # the merged device stands where its first finger did
            m = groups[key]
            m["ng"] += ng
            m["w"] += value(p["w"])
            m["ad"] += value(p.get("ad", "0"))
            m["as_"] += value(p.get("as", "0"))
            m["pd"] += value(p.get("pd", "0"))
            m["ps"] += value(p.get("ps", "0"))
        else:
            out.append(line)
    text, n = [], 0
    for item in out:
        if isinstance(item, tuple):
            d, g, s, b, model, _, rest = item
            m = groups[item]
            extra = " ".join(f"{k}={v}" for k, v in rest)
            # as = 0 would make the kit's model compute ad, as, pd and ps from w and ng, over Magic's
            # figures: a device whose source diffusion Magic gave to another keeps its 0 as 1e-6 um2
            as_p = max(m["as_"] * 1e12, 1e-6)
            text.append(f"XM{n} {d} {g} {s} {b} {model} w={m['w'] * 1e6:.6g}u ng={m['ng']} "
                        f"ad={m['ad'] * 1e12:.6g}p as={as_p:.6g}p pd={m['pd'] * 1e6:.6g}u "
                        f"ps={m['ps'] * 1e6:.6g}u {extra}".rstrip())
            n += 1
        else:
            text.append(item)
    return text, sum(g["ng"] for g in groups.values()), len(groups)


def devices_of(lines):
    """(index, name, nodes, model, params) of each X line in LINES; nodes before the model, params after."""
    out = []
    for k, line in enumerate(lines):
        f = line.split(";")[0].split()
        if not f or f[0][:1] not in "Xx":
            continue
        i = next(j for j, t in enumerate(f) if "=" in t) if any("=" in t for t in f) else len(f)
        out.append((k, f[0], f[1:i - 1], f[i - 1], dict(t.split("=", 1) for t in f[i:])))
    return out


def size_key(model, nodes, p):
    """What identifies a device beside its name: model, nets (a MOS's drain and source and a resistor's two
    ends as sets), length, and width (a MOS's total, a capacitor's area)."""
    if model in MOS:
        d, g, s, b = nodes
        return (model, frozenset((d, s)), g, b, round(value(p["l"]) * 1e9), round(value(p["w"]) * 1e9))
    if model in ("rppd", "rhigh"):
        return (model, frozenset(nodes[:2]), nodes[2], round(value(p["l"]) * 1e9), round(value(p["w"]) * 1e9))
    if model == "cap_cmim":
        return (model, tuple(nodes), round(value(p["w"]) * value(p["l"]) * 1e18))
    return (model, tuple(nodes))


def rename(text, schematic):
    """Each drawn device takes its schematic name (see the module's docstring)."""
    sch = open(schematic).read()
    m = re.search(r"(?ms)^\.subckt\s+vco_core\b.*?^\.ends", sch)
    want = {}
    for _, name, nodes, model, p in devices_of(m.group(0).splitlines()):
        n = int(value(p.get("m", "1")))
        for h in range(n):
            want.setdefault(size_key(model, nodes, p), []).append((name if h == 0 else f"{name}_b", nodes))
    text, ndum = list(text), 0
    for k, name, nodes, model, p in devices_of(text):
        key = size_key(model, nodes, p)
        if want.get(key):
            new, sch_nodes = want[key].pop(0)
            f = text[k].split()
            if model in ("rppd", "rhigh"):                 # the schematic's order of the two ends
                f[1:3] = sch_nodes[:2]
            f[0] = new
            text[k] = " ".join(f)
        elif model in MOS and len(set(nodes)) == 1:         # a dummy: gate, channel and bulk on one net
            f = text[k].split()
            f[0] = f"XD{ndum}"
            ndum += 1
            text[k] = " ".join(f)
        else:
            raise SystemExit(f"{schematic}: no device for the drawn {model} {' '.join(nodes)}")
    left = [n for v in want.values() for n, _ in v]
    if left:
        raise SystemExit(f"{schematic}: no drawn device for {', '.join(left)}")
    return text


def main():
    args = sys.argv[1:]
    schematic = None
    if "--schematic" in args:
        k = args.index("--schematic")
        schematic = args[k + 1]
        del args[k:k + 2]
    src, dst = args
    lines = open(src).read().splitlines()
    if not any(re.match(r"(?i)^\.subckt\s", ln) for ln in lines):
        raise SystemExit(f"{src}: no .subckt")
    text, fingers, devices = merge(lines)
    if schematic:
        text = rename(text, schematic)
    head = (f"* {dst}: written by layout/pex_merge.py from {src} (Magic's extraction of the drawn layout): "
            f"{fingers} MOS fingers in {devices} devices; every other line as extracted")
    with open(dst, "w") as fh:
        fh.write(head + "\n" + "\n".join(text) + "\n")
    print(f"{dst}: {fingers} MOS fingers merged into {devices} devices", file=sys.stderr)


if __name__ == "__main__":
    main()
