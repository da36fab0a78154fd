"""Offset bound of each bank from the calibration bench's four conversions."""

import os
from pathlib import Path

from waksar import bench
from waksar.measure import print_offset_report, valid_codes

# bank and input level, in LSB, of the four valid codes in order
CONVERSIONS = [("b", -0.75), ("a", -0.75), ("b", 0.75), ("a", 0.75)]


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "calibration.txt"
    _, codes = valid_codes(record, len(CONVERSIONS), float(os.environ["SIGNOFF_VDD"]) / 2)

    print_offset_report(codes, CONVERSIONS)


if __name__ == "__main__":
    bench.run("calibration", main)
