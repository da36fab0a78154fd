"""Input-referred noise of the comparator and the sampling network, an estimate from .noise."""

import os
import sys
from pathlib import Path

from waksar.ngspice import SimulationError, signoff_includes
from waksar.noise import measure

ROOT = Path(__file__).resolve().parent.parent


def main():
    header, netlist = signoff_includes()
    figures = measure(Path(os.environ.get("SIGNOFF_DIR", ".")), header, netlist, ROOT,
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        sys.exit(1)
