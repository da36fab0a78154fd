"""Writes the small sequencer dumps that the edge comparison tests read."""

from pathlib import Path

HEADER = """$timescale 1ps $end
$scope module waksar_sequencer_cosim $end
$scope module sequencer $end
$var wire 1 ! clk $end
$var wire 1 " dec $end
$var reg 1 # strobed $end
$var reg 1 $ decision $end
$var reg 6 % trim [5:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
"""


def dump(decisions, trim=0b100000, early_dec="0"):
    """Clock of 20 cycles, 16 strobed cycles from cycle 2, one decision a cycle."""
    lines = [HEADER.rstrip("\n"), "#0", "0!", f"{early_dec}\"", "0#", "0$", f"b{trim:b} %"]
    for cycle in range(20):
        rise = cycle * 31250
        lines += [f"#{rise}", "1!", f"{int(2 <= cycle < 18)}#"]
        lines += [f"#{rise + 15625}", "0!"]
        if 2 <= cycle < 18:
            lines += [f"{decisions[cycle - 2]}$"]
    lines += ["#625000", "1!"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    ones = "1" * 16
    (folder / "reference.vcd").write_text(dump(ones))
    (folder / "same_but_dec.vcd").write_text(dump(ones, early_dec="1"))
    (folder / "one_vote_flipped.vcd").write_text(dump("1" * 15 + "0"))
    (folder / "no_clock.vcd").write_text(dump(ones).replace("$var wire 1 ! clk $end", "$var wire 1 ! clock $end"))
    (folder / "no_definitions.vcd").write_text("#0\n0!\n")


if __name__ == "__main__":
    main()
