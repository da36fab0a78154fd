"""Offset bound of each bank after a calibration that ran with full scale held and applied."""

import os
import sys
from pathlib import Path

from waksar import bench
from waksar.measure import print_offset_report, rejected_start, stored_start, valid_codes

# two full-scale codes before EN fell, then bank and input level, in LSB, after the new search
FULL_SCALE_CODES = 2
CONVERSIONS = [("b", -0.75), ("a", -0.75), ("b", 0.75), ("a", 0.75)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    first = stored_start(folder / "ready.txt")
    bench.print_figures({"first_ready_us": first["ready_us"], "first_trim_code": first["trim_code"]})
    bench.print_figures(rejected_start(folder / "second_start.txt"))
    record = folder / "reenable.txt"
    _, codes = valid_codes(record, FULL_SCALE_CODES + len(CONVERSIONS), float(os.environ["SIGNOFF_VDD"]) / 2)

    print(f"full scale before EN fell: {[code for _, code in codes[:FULL_SCALE_CODES]]}", file=sys.stderr)
    print_offset_report(codes, CONVERSIONS, first=FULL_SCALE_CODES)


if __name__ == "__main__":
    bench.run("reenable", main)
