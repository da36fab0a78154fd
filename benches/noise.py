"""Input-referred noise of the comparator and the sampling network, an estimate from .noise."""

import os
from pathlib import Path

from waksar import bench
from waksar.ngspice import signoff_includes
from waksar.noise import measure

ROOT = Path(__file__).resolve().parent.parent


def main():
    header, netlist = signoff_includes()
    figures = measure(Path(os.environ.get("SIGNOFF_DIR", ".")), header, netlist, ROOT,
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    bench.print_figures(figures, digits=6)


if __name__ == "__main__":
    bench.run("noise", main)
