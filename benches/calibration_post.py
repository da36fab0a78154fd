"""Offset bound of each bank from the calibration bench's four conversions."""

import os
import sys
from pathlib import Path

from waksar.measure import RecordError, print_offset_report, valid_codes

# bank and input level, in LSB, of the four valid codes in order
CONVERSIONS = [("b", -0.75), ("a", -0.75), ("b", 0.75), ("a", 0.75)]


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "calibration.txt"
    _, codes = valid_codes(record, len(CONVERSIONS), float(os.environ["SIGNOFF_VDD"]) / 2)

    print_offset_report(codes, CONVERSIONS)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError, KeyError) as error:
        sys.exit(f"calibration: {error}")
