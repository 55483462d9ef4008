"""Tests of Vioquad's whole logic (rtl/vioquad_logic.sv and what it ties together).

test_synthesis: Yosys reads every module (read_slang), synthesises vioquad_logic, and the result
holds gates and flip-flops with asynchronous reset or set only: no latch, no memory, no error
from `check -assert`. The cell count is printed.
The `logic` bench itself (benches/logic.py, cocotb on Icarus around the plant) is run and judged
by the sign-off (row logic_tests), not again here.
Yosys and Icarus are required: a missing tool fails, it is never skipped.
"""
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

SOURCES = [ROOT / "rtl" / s for s in logic.SOURCES]


def test_synthesis():
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys not found on PATH: the logic's synthesis test needs it; it is never skipped")
    script = (f"read_slang {' '.join(map(str, SOURCES))} --top {logic.TOP}; "
              f"synth -top {logic.TOP}; check -assert; stat")
    r = subprocess.run([yosys, "-q", "-p", script, "-l", "/dev/stdout"],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, f"yosys failed:\n{r.stdout[-3000:]}{r.stderr[-2000:]}"
    stat = r.stdout.rsplit("Printing statistics", 1)[-1]
    cells = {name: int(n) for n, name in re.findall(r"^\s*(\d+)\s+\$(_\w+_)\s*$", stat, re.M)}
    assert cells, f"no cell statistics in the Yosys log:\n{stat[-1000:]}"
    odd = [c for c in cells if not re.fullmatch(
        r"_(DFFE?_[PN][PN][01]P?|AND|NAND|OR|NOR|XOR|XNOR|ANDNOT|ORNOT|NOT|MUX|BUF)_", c)]   # N: the release's falling-edge flops
    assert not odd, f"cells other than gates and reset flops (latches?): {odd}"
    total = sum(cells.values())
    flops = sum(n for c, n in cells.items() if c.startswith("_DFF"))
    print(f"vioquad_logic: {total} cells, {flops} flip-flops")
    assert flops > 105, f"{flops} flops: fewer than the MASH and divider control alone"
