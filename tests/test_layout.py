"""layout/vco_core.py: it runs (the machine's klayout module, /usr/bin/python3, as signoff's decks use it)
and writes a GDS whose top cell vco_core labels every port of blocks/vco_core.spice's .subckt line on metal;
a port with no label fails. A missing klayout module fails, it is never skipped."""
import json
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
PY = "/usr/bin/python3"
METALS = {8, 10, 30, 50, 67, 126, 134}          # Metal1-5, TopMetal1-2 (layout/vco_core.py L)

READ = r"""
import json, sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
tops = [c.name for c in ly.top_cells()]
top = ly.top_cell()
labels = []
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for s in top.shapes(li).each(db.Shapes.STexts):
        labels.append([s.text.string, info.layer, info.datatype])
print(json.dumps({"tops": tops, "labels": labels}))
"""


def subckt_ports():
    m = re.search(r"^\.subckt\s+vco_core\s+(.*)$", (ROOT / "blocks" / "vco_core.spice").read_text(), re.M | re.I)
    assert m, "blocks/vco_core.spice: no .subckt vco_core line"
    return m.group(1).split()


def test_layout_labels_every_port(tmp_path):
    gds = tmp_path / "vco_core.gds"
    r = subprocess.run([PY, str(ROOT / "layout" / "vco_core.py"), str(gds)], capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0, r.stderr[-2000:]
    assert gds.exists() and gds.stat().st_size > 0
    r = subprocess.run([PY, "-c", READ, str(gds)], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr[-2000:]
    got = json.loads(r.stdout)
    assert got["tops"] == ["vco_core"], got["tops"]
    on_metal = {t for t, layer, dt in got["labels"] if layer in METALS and dt == 25}
    missing = [p for p in subckt_ports() if p not in on_metal]
    assert not missing, f"ports with no label on metal in the top cell: {missing}"


def test_port_list_is_the_script_s():
    """The script's own port list (PORTS) is the .subckt line's, in its order."""
    text = (ROOT / "layout" / "vco_core.py").read_text()
    m = re.search(r'^PORTS = "([^"]+)"\.split\(\)', text, re.M)
    assert m, "layout/vco_core.py: no PORTS line"
    assert m.group(1).split() == subckt_ports()


def test_a_missing_label_is_found(tmp_path):
    """The label check on a copy of the script whose vg label line is taken out finds vg missing."""
    src = (ROOT / "layout" / "vco_core.py").read_text()
    cut = re.sub(r'^\s*label\("Metal2", "vg".*$', "", src, count=1, flags=re.M)
    assert cut != src, "the vg label line was not found in layout/vco_core.py"
    script = tmp_path / "vco_core_nolabel.py"
    script.write_text(cut.replace('ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))',
                                  f'ROOT = {str(ROOT)!r}'))
    gds = tmp_path / "nolabel.gds"
    r = subprocess.run([PY, str(script), str(gds)], capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stderr[-2000:]
    r = subprocess.run([PY, "-c", READ, str(gds)], capture_output=True, text=True, timeout=120)
    got = json.loads(r.stdout)
    on_metal = {t for t, layer, dt in got["labels"] if layer in METALS and dt == 25}
    assert [p for p in subckt_ports() if p not in on_metal] == ["vg"]
