"""Sequencer dumps for the tests of the power estimate."""

import argparse
from pathlib import Path

HEADER = ["$scope module waksar_sequencer_cosim $end", "$scope module sequencer $end",
          "$var wire 1 ! clk $end", "$var wire 1 \" en $end", "$var wire 1 # dec $end",
          "$var reg 10 $ dout [9:0] $end", "$upscope $end", "$upscope $end", "$enddefinitions $end",
          "#0", "$dumpvars", "0!", "0\"", "0#", "b0 $", "$end"]

HALF_PERIOD_PS = 15_625
LENGTH_PS = 2_000_000


def dump(dout_every=0, unit_ps=1):
    """A 32 MHz clock over 2 us with DOUT inverted every dout_every cycles, and DEC rising at the end."""
    lines = ["$comment Written by tests/cases/sequencer_power/write_dumps.py $end",
             f"$timescale {unit_ps}ps $end"] + HEADER
    level = 0
    for edge in range(1, LENGTH_PS // HALF_PERIOD_PS):
        lines += [f"#{edge * HALF_PERIOD_PS // unit_ps}", f"{edge % 2}!"]
        if dout_every and edge % (2 * dout_every) == 1:
            level ^= 1
            lines.append(f"b{str(level) * 10} $")
    lines += [f"#{LENGTH_PS // unit_ps}", "1#"]
    return "\n".join(lines) + "\n"


def dumps():
    clock = dump()
    return {
        "clock.vcd": clock,
        "dout_every_cycle.vcd": dump(dout_every=1),
        "dout_every_second_cycle.vcd": dump(dout_every=2),
        "dout_every_cycle_ns.vcd": dump(dout_every=1, unit_ps=1000),
        "other_design.vcd": clock.replace("module sequencer", "module other"),
        "truncated.vcd": clock[:240],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=Path(__file__).resolve().parent)
    folder = parser.parse_args().output
    for name, text in dumps().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main()
