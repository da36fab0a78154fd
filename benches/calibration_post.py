"""Offset bound of each bank from the calibration bench's four conversions."""

import os
import sys
from pathlib import Path

from waksar.measure import RecordError, offset_figures, valid_codes

# bank and input level, in LSB, of the four valid codes in order
CONVERSIONS = [("b", -0.75), ("a", -0.75), ("b", 0.75), ("a", 0.75)]


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "calibration.txt"
    _, codes = valid_codes(record, len(CONVERSIONS), float(os.environ["SIGNOFF_VDD"]) / 2)

    conversions = [(bank, level, code) for (bank, level), (_, code) in zip(CONVERSIONS, codes)]
    for bank, level, code in conversions:
        print(f"bank {bank}: {level:+.2f} LSB -> {code}", file=sys.stderr)

    for index, (_, code) in enumerate(codes):
        print(f"code_{index} = {code}")
    for name, value in offset_figures(conversions).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError, KeyError) as error:
        sys.exit(f"calibration: {error}")
