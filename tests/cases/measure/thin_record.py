"""Cut a convert bench record down to a small case that still reads to the same codes."""

import argparse
from pathlib import Path

import numpy as np

from waksar.measure import DOUT, valid_codes

EDGE_ROWS = 10
STRIDE = 400
THRESHOLD = 0.9
CODES = 5


def kept_rows(table):
    """Every row within EDGE_ROWS of a DVALID or DOUT crossing, every STRIDE-th row and the last."""
    levels = np.array([table[name] > THRESHOLD for name in ["dvalid"] + DOUT])
    crossings = np.flatnonzero(np.any(np.diff(levels, axis=1), axis=0))
    count = levels.shape[1]
    keep = np.zeros(count, dtype=bool)
    keep[::STRIDE] = True
    keep[-1] = True
    for row in crossings:
        keep[max(row - EDGE_ROWS, 0):row + EDGE_ROWS + 2] = True
    return np.flatnonzero(keep)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="wrdata record of dvalid, dout9 .. dout0")
    parser.add_argument("thinned", type=Path)
    parser.add_argument("truncated", type=Path)
    arguments = parser.parse_args()

    table, codes = valid_codes(arguments.record, CODES, THRESHOLD)
    lines = arguments.record.read_text().splitlines(keepends=True)
    text = "".join(lines[row] for row in kept_rows(table))
    arguments.thinned.write_text(text)

    _, thinned_codes = valid_codes(arguments.thinned, CODES, THRESHOLD)
    if [code for _, code in thinned_codes] != [code for _, code in codes]:
        raise SystemExit(f"thinned record reads {thinned_codes}, the full one {codes}")

    # The truncated copy stops halfway through the line that holds the middle byte, as a
    # record does when its simulation is killed while writing.
    middle = len(text) // 2
    start = text.rfind("\n", 0, middle) + 1
    end = text.index("\n", middle)
    arguments.truncated.write_text(text[:(start + end) // 2])


if __name__ == "__main__":
    main()
