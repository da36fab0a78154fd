"""Codes of one chunk of the spectrum record, kept with the CPU time of its run."""

import json
import os
from pathlib import Path

import numpy as np

from waksar import bench
from waksar.measure import RecordError, valid_codes

CONVERSIONS = 16


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, codes = valid_codes(folder / "spectrum.txt", CONVERSIONS, float(os.environ["SIGNOFF_VDD"]) / 2)
    cpu = folder / "cpu_seconds.txt"
    if not cpu.is_file():
        raise RecordError(f"{cpu}: the run wrote no CPU time")
    cpu_seconds = float(cpu.read_text().split()[0])

    chunk = {"corner": os.environ["SIGNOFF_CORNER"], "chunk": int(float(os.environ["SIGNOFF_CHUNK"])),
             "seed": int(os.environ["SIGNOFF_SEED"]), "codes": [code for _, code in codes],
             "flagged_us": [round(time * 1e6, 5) for time, _ in codes], "cpu_seconds": cpu_seconds}
    (folder / "chunk.json").write_text(json.dumps(chunk, indent=1) + "\n")

    figures = {f"code_{index}": code for index, code in enumerate(chunk["codes"])}
    figures.update(codes=len(codes), mean_code=np.mean(chunk["codes"]), cpu_seconds=cpu_seconds)
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run("spectrum", main)
