"""Offset bound of each bank from the calibration bench's four conversions."""

import os
import sys
from pathlib import Path

from waksar.measure import RecordError, codes_at_strobes, offset_bound, read_table

# bank and input level, in LSB, of the four valid codes in order
CONVERSIONS = [("b", -0.75), ("a", -0.75), ("b", 0.75), ("a", 0.75)]
BITS = [f"dout{bit}" for bit in range(9, -1, -1)]


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "calibration.txt"
    table = read_table(record, ["dvalid"] + BITS)
    threshold = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    codes = codes_at_strobes(table, BITS, "dvalid", threshold)
    if len(codes) != len(CONVERSIONS):
        raise RecordError(f"{record}: {len(codes)} valid codes, expected {len(CONVERSIONS)}")

    bounds = {}
    for bank in "ab":
        pairs = [(level, code) for (name, level), (_, code) in zip(CONVERSIONS, codes) if name == bank]
        bounds[bank] = offset_bound(pairs)
        print(f"bank {bank}: " + ", ".join(f"{level:+.2f} LSB -> {code}" for level, code in pairs), file=sys.stderr)

    for index, (_, code) in enumerate(codes):
        print(f"code_{index} = {code}")
    unbracketed = [bank for bank, bound in bounds.items() if bound == float("inf")]
    if unbracketed:
        sys.exit(f"transition of bank {', '.join(unbracketed)} lies outside +-0.75 LSB; no bound printed")
    for bank, bound in bounds.items():
        print(f"offset_bank_{bank}_lsb = {bound}")
    print(f"offset_lsb = {max(bounds.values())}")


if __name__ == "__main__":
    main()
