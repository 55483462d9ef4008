"""layout/pex_merge.py: fingers that share their nets (drain and source in either order), length and finger
width become one device with w, ng and the diffusion totals added; other devices and lines stay as written."""
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pex_merge", ROOT / "layout" / "pex_merge.py")
pm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pm)

NET = """* test
.subckt t la lb ga vss
X0 la ga vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X1 vss ga la vss sg13_lv_nmos ad=0.5p pd=3u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 lb ga vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0p ps=0u w=4u l=0.13u pre_layout=0
X3 la ga vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 la lb cap_cmim l=6.2u w=6.2u
Cw0 la vss 1e-15
.ends
"""


def parse(line):
    f = line.split()
    return f[1:6], dict(kv.split("=", 1) for kv in f[6:])


def test_fingers_merge_with_their_orientation():
    text, fingers, devices = pm.merge(NET.splitlines())
    mos = [ln for ln in text if ln.startswith("XM")]
    assert (fingers, devices, len(mos)) == (4, 3, 3)
    nets, p = parse(mos[0])
    assert nets == ["la", "ga", "vss", "vss", "sg13_lv_nmos"]
    assert p["ng"] == "2" and p["w"] == "8u"
    # X1 is written source first: its as (0.76p on la) is turned into the drain's total
    assert pm.value(p["ad"]) == 1.52e-12 and pm.value(p["as"]) == 1.0e-12
    assert abs(pm.value(p["pd"]) - 8.76e-6) < 1e-12 and abs(pm.value(p["ps"]) - 6e-6) < 1e-12


def test_other_finger_widths_and_lines_stay():
    text, _, _ = pm.merge(NET.splitlines())
    mos = [parse(ln) for ln in text if ln.startswith("XM")]
    assert any(p["w"] == "2u" and p["ng"] == "1" for _, p in mos)          # a 2 um finger is its own device
    assert "X4 la lb cap_cmim l=6.2u w=6.2u" in text and "Cw0 la vss 1e-15" in text


def test_zero_source_area_is_kept_as_given():
    """as = 0 would let the kit's model compute the diffusion itself; the merge writes 1e-6 um2 instead."""
    text, _, _ = pm.merge(NET.splitlines())
    _, p = [parse(ln) for ln in text if ln.startswith("XM") and " lb " in ln][0]
    assert 0 < pm.value(p["as"]) <= 1e-18
