"""Largest terminal-pair voltage of the sampling, share and calibration switches and their drivers."""

import os
import sys
from pathlib import Path

from waksar import bench, ngspice, overstress

FIXTURE = Path(__file__).resolve().parent / "overstress.sp"
CELLS = ("bootstrap_switch", "switch_driver", "share_switch", "cal_switch")

# Sampling plates left at the DAC's level and empty after power-up, against both overrange inputs.
# From empty plates, every share and calibration plate starts at the input as well, which leaves
# the share node highest when its switch opens.
CASES = [
    {"start": 0.75, "input": 1.6, "spread": True},
    {"start": 0.75, "input": 1.75, "spread": True},
    {"start": 0.0, "input": 1.6, "spread": False},
    {"start": 0.0, "input": 1.75, "spread": False},
]

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

RUN = """alterparam start={start}
alterparam input={input}
alterparam share_low={share_low}
reset
tran 10p 290n 0 0.1n
wrdata {data} {vectors}
"""


def label(case):
    return f"plates from {case['start']:g} V, input {case['input']:g} V"


def write_deck(folder, header, netlist, nodes, common_mode):
    fixture = FIXTURE.read_text()
    title, body = fixture.split("\n", 1)
    vectors = " ".join(f"v({node})" for node in nodes)
    runs = []
    for index, case in enumerate(CASES):
        share_low = 2 * common_mode - case["input"] if case["spread"] else case["input"]
        runs.append(RUN.format(start=case["start"], input=case["input"], share_low=share_low,
                               data=f"case{index}.dat", vectors=vectors))
    deck = Path(folder) / "overstress.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n.save {vectors}\n"
                    + CONTROL.format(runs="".join(runs)))
    return deck


def main():
    header, netlist = ngspice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = overstress.deck_devices(Path(netlist).read_text(), FIXTURE.read_text(), CELLS,
                                      netlist, str(FIXTURE))
    nodes = overstress.nodes_of(devices)
    deck = write_deck(folder, header, netlist, nodes, float(os.environ["SIGNOFF_VICM"]))
    ngspice.run(deck)

    channel = bulk = overstress.Worst(-1.0, "", "", 0.0)
    for index, case in enumerate(CASES):
        time, waves = overstress.read_waves(folder / f"case{index}.dat", nodes)
        # The plates must have started where the case puts them, or the case was never run.
        if abs(waves["plate_p"][0] - case["start"]) > 0.01:
            raise overstress.OverstressError(f"case {index}: plate starts at {waves['plate_p'][0]:.3f} V")
        channel = overstress.worse(channel, overstress.worst_pairs(devices, time, waves, overstress.CHANNEL_PAIRS,
                                                                   label(case)))
        bulk = overstress.worse(bulk, overstress.worst_pairs(devices, time, waves, overstress.BULK_PAIRS,
                                                             label(case)))

    for name, worst in (("max_channel_pair_v", channel), ("max_bulk_pair_v", bulk)):
        print(f"{name}: {worst.device} {worst.pair[0]}-{worst.pair[1]} at {worst.time * 1e9:.2f} ns, {worst.case}",
              file=sys.stderr)
    bench.print_figures({"max_pair_v": max(channel.volts, bulk.volts), "max_channel_pair_v": channel.volts,
                         "max_bulk_pair_v": bulk.volts, "devices": len(devices)})


if __name__ == "__main__":
    bench.run("overstress", main, overstress.OverstressError)
