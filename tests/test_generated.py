"""Committed netlists and test dumps equal what their generators write."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", ["cap_array", "trim_bank"])
def test_committed_netlist_is_generated(cell, tmp_path):
    written = tmp_path / f"{cell}.spice"
    subprocess.run([sys.executable, str(ROOT / "cells" / f"{cell}.py"), "--output", str(written)], check=True)
    assert written.read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()


def test_committed_dumps_are_generated(tmp_path):
    folder = ROOT / "tests" / "cases" / "sequencer_power"
    subprocess.run([sys.executable, str(folder / "write_dumps.py"), "--output", str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in folder.glob("*.vcd"))
    for name in written:
        assert (tmp_path / name).read_text() == (folder / name).read_text()
