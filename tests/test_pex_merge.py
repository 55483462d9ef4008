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


def test_devices_take_their_schematic_names():
    """On the drawn core's own extraction, as `make layout` leaves it: every device of blocks/vco_core.spice
    is named once (the m = 2 halves as NAME and NAME_b), a resistor's ends in the schematic's order."""
    src = ROOT / "build" / "extracted" / "vco_core.spice"
    assert src.exists(), "build/extracted/vco_core.spice: run `make layout` first"
    text, _, _ = pm.merge(src.read_text().splitlines())
    text = pm.rename(text, ROOT / "blocks" / "vco_core.spice")
    names = [ln.split()[0] for ln in text if ln[:1] in "Xx"]
    assert len(names) == len(set(names))
    for n in ("XM1", "XM2", "XRA", "XRB", "XCA4", "XCA4_b", "XMB4_b", "XS4", "XN0", "XVB3", "XCF"):
        assert n in names, n
    assert any(ln.startswith("XRB0 nb0 ct vss rhigh") for ln in text)
    assert [n for n in names if n.startswith("XD")] == ["XD0"]          # the pair's dummies, merged


def test_an_unmatched_device_is_an_error(tmp_path):
    """A drawn MOS that no schematic device matches is refused unless it is a dummy (one net on all four)."""
    import pytest
    sch = tmp_path / "vco_core.spice"
    sch.write_text(".subckt vco_core la ga vss\nXM1 la ga vss vss sg13_lv_nmos w=8u l=0.13u ng=2\n.ends\n")
    drawn = ["X0 la ga vss vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=8u l=0.13u pre_layout=0",
             "X1 vss vss vss vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=2u l=0.13u pre_layout=0"]
    text, _, _ = pm.merge(drawn)
    assert [ln.split()[0] for ln in pm.rename(text, sch)] == ["XM1", "XD0"]
    text, _, _ = pm.merge(drawn + ["X2 la ga lb vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=4u l=0.13u pre_layout=0"])
    with pytest.raises(SystemExit):
        pm.rename(text, sch)
