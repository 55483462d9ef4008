"""Tests of Vioquad's whole logic (rtl/vioquad_logic.sv and what it ties together).

test_synthesis: Yosys reads every module (read_slang), synthesises vioquad_logic, and the result
holds gates and flip-flops with asynchronous reset or set only: no latch, no memory, no error
from `check -assert`. The cell count is printed.
The `logic` bench itself (benches/logic.py, cocotb on Icarus around the plant) is run and judged
by the sign-off (row logic_tests), not again here.
Yosys is required: a missing tool fails, it is never skipped.
"""
import pathlib
import sys


ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from synth import synth_cells  # noqa: E402

SOURCES = [ROOT / "rtl" / s for s in logic.SOURCES]


def test_synthesis():
    script = (f"read_slang {' '.join(map(str, SOURCES))} --top {logic.TOP}; "
              f"synth -top {logic.TOP}; check -assert; stat")
    # N: the release's falling-edge flops
    cells = synth_cells(script, r"_(DFFE?_[PN][PN][01]P?|AND|NAND|OR|NOR|XOR|XNOR|ANDNOT|ORNOT|NOT|MUX|BUF)_")
    total = sum(cells.values())
    flops = sum(n for c, n in cells.items() if c.startswith("_DFF"))
    print(f"vioquad_logic: {total} cells, {flops} flip-flops")
    assert flops > 105, f"{flops} flops: fewer than the MASH and divider control alone"
