"""Committed netlists equal what their generators write."""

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
