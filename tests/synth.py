"""Yosys synthesis of RTL for the tests: the generic cells that a `synth ... ; check -assert; stat`
script leaves, by name. A missing Yosys fails the calling test; it is never skipped."""
import re
import shutil
import subprocess

import pytest


def synth_cells(script, gates_and_flops):
    """Run SCRIPT in Yosys and return {cell name: count} from its last statistics. Fails when Yosys
    is missing or fails, when no statistics are printed, or when a cell does not match the regular
    expression GATES_AND_FLOPS (a latch or a memory)."""
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys not found on PATH: the synthesis tests need it; they are never skipped")
    r = subprocess.run([yosys, "-q", "-p", script, "-l", "/dev/stdout"],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, f"yosys failed:\n{r.stdout[-3000:]}{r.stderr[-2000:]}"
    stat = r.stdout.rsplit("Printing statistics", 1)[-1]
    cells = {name: int(n) for n, name in re.findall(r"^\s*(\d+)\s+\$(_\w+_)\s*$", stat, re.M)}
    assert cells, f"no cell statistics in the Yosys log:\n{stat[-1000:]}"
    odd = [c for c in cells if not re.fullmatch(gates_and_flops, c)]
    assert not odd, f"cells other than gates and reset flops (latches?): {odd}"
    return cells
