"""Codes of the convert bench against the ideal transfer."""

import os
import sys
from pathlib import Path

from waksar import bench
from waksar.measure import RecordError, ideal_code, stored_start, valid_codes
from waksar.sequencer_power import PowerError, sequencer_mw

LEVELS = [-0.96, -0.48, 0.0, 0.48, 0.96]
CONVERSION_START_NS = 4113.75


def power(folder):
    """Transistors from the deck's own average, sequencer from its activity over the same frames."""
    analog = folder / "analog_power.txt"
    if not analog.is_file():
        raise RecordError(f"{analog}: no analog power was written")
    analog_mw = float(analog.read_text().split()[0])
    logic_mw = sequencer_mw(folder / "sequencer.vcd", os.environ.get("SIGNOFF_PROCESS", "tt"),
                            float(os.environ.get("SIGNOFF_VDD", "1.8")), work=folder,
                            start_ns=CONVERSION_START_NS)
    bench.print_figures({"analog_power_mw": analog_mw, "sequencer_mw": logic_mw, "power_mw": analog_mw + logic_mw})


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench.print_figures(stored_start(folder / "ready.txt"))
    record = folder / "convert.txt"
    _, codes = valid_codes(record, len(LEVELS), float(os.environ["SIGNOFF_VDD"]) / 2)

    errors = []
    for level, (time, code) in zip(LEVELS, codes):
        expected = int(ideal_code(level))
        errors.append(abs(code - expected))
        print(f"level {level:+.2f} V at {time * 1e6:.3f} us: code {code}, ideal {expected}", file=sys.stderr)
    figures = {f"code_{index}": code for index, (_, code) in enumerate(codes)}
    figures["code_error_lsb"] = max(errors)
    bench.print_figures(figures)
    power(folder)


if __name__ == "__main__":
    bench.run("convert", main, PowerError)
