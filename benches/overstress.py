"""Terminal-pair voltages of every MOS device of every analog block, each in a fixture of its own."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from waksar import bench, ngspice, overstress

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Fixture:
    name: str
    deck: str
    cells: tuple
    tran: str
    cases: tuple


@dataclass(frozen=True)
class Case:
    label: str
    params: dict
    # (node, lowest, highest): the node must reach below lowest and above highest, or start at
    # lowest when highest is None, so a case that never ran cannot pass
    proof: tuple


FIXTURES = (
    Fixture("sampling", "benches/overstress_sampling.sp", ("bootstrap_switch", "switch_driver"), "10p 300n 0 0.1n",
            tuple(Case(f"plates from {start:g} V, input {level:g} V", {"start": start, "input": level},
                       (("plate_p", start, None), ("xsample_p.gate", 0.05, level + 1.0)))
                  for start in (0.75, 0.0) for level in (1.5, 1.6, 1.75))),
    Fixture("share", "benches/overstress_share.sp", ("booster", "share_switch", "cal_switch", "switch_driver"),
            "10p 220n 0 0.1n",
            tuple(Case(label, dict(zip(("p_first", "p_second", "n_first", "n_second"), levels)),
                       (("share_p1", levels[1], None), ("share_gate_p", 0.05, 2.2)))
                  for label, levels in (("input 1.5 V, alternating", (1.5, 0.3, 0.3, 1.5)),
                                        ("input 1.6 V, alternating", (1.6, 0.2, 0.2, 1.6)),
                                        ("input 1.75 V, alternating", (1.75, 0.05, 0.05, 1.75)),
                                        ("input 1.75 V, held", (1.75, 1.75, 0.05, 0.05)),
                                        ("plates from 0.75 V", (0.75,) * 4),
                                        ("plates from 0 V", (0.0,) * 4)))),
    Fixture("comparator", "benches/overstress_comparator.sp", ("comparator_trimmed", "switch_driver", "bias"),
            "10p 1.5u 0 0.1n",
            tuple(Case(f"{rate}, {side}", {"spacing": spacing, "sign": sign}, (("dec", 0.2, 1.4),))
                  for rate, spacing in (("conversion rate", 2), ("search rate", 1))
                  for side, sign in (("inputs positive", 1), ("inputs mirrored", -1)))),
    Fixture("dac", "benches/overstress_dac.sp",
            ("switch_driver", "dac_driver", "reset_switch"), "10p 200n 0 0.1n",
            tuple(Case(f"DAC node shared at {start:g} V", {"start": start},
                       (("node", start, None), ("bottom8", 0.05, 1.15)))
                  for start in (1.475, 1.05, 0.625))),
    Fixture("bias", "benches/overstress_bias.sp", ("bias",), "10p 100n 0 0.05n",
            (Case("supplies rising from zero", {"ramp": 1e-9}, (("vbn", 0.05, 0.5),)),
             Case("supplies rising in 100 ns", {"ramp": 100e-9}, (("vbn", 0.05, 0.5),)))),
)

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
{runs}
.endc
.end
"""

RUN = """{params}
reset
tran {tran}
wrdata {data} {vectors}
"""

UNITS = {"stress": "oxide or channel", "inverted_bulk": "gate to bulk under inversion",
         "junction_reverse": "junction reverse", "junction_forward": "junction forward"}


def write_deck(folder, header, netlist, fixture, text, nodes):
    title, body = text.split("\n", 1)
    vectors = " ".join(f"v({node})" for node in nodes)
    runs = []
    for index, case in enumerate(fixture.cases):
        params = "\n".join(f"alterparam {name}={value:g}" for name, value in case.params.items())
        runs.append(RUN.format(params=params, tran=fixture.tran, data=f"{fixture.name}{index}.dat",
                               vectors=vectors))
    deck = Path(folder) / f"overstress_{fixture.name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n.save {vectors}\n"
                    + CONTROL.format(runs="".join(runs)))
    return deck


def measure(folder, header, netlist, fixture):
    """{kind: Worst} of one fixture over its cases, and its device count."""
    deck_text = (ROOT / fixture.deck).read_text()
    inlined = ngspice.inline_project(deck_text, ROOT)
    devices = overstress.deck_devices(Path(netlist).read_text() + "\n" + inlined, deck_text, fixture.cells,
                                      netlist, fixture.deck)
    nodes = sorted(set(overstress.nodes_of(devices))
                   | {node for case in fixture.cases for node, _, _ in case.proof})
    ngspice.run(write_deck(folder, header, netlist, fixture, inlined, nodes))

    worst = {kind: overstress.Worst(float("-inf"), "", "", 0.0) for kind in overstress.KINDS}
    for index, case in enumerate(fixture.cases):
        time, waves = overstress.read_waves(Path(folder) / f"{fixture.name}{index}.dat", nodes)
        overstress.prove(case.proof, waves, f"{fixture.name} case {index}")
        found = overstress.worst_of(devices, time, waves, case.label)
        worst = {kind: overstress.worse(worst[kind], found[kind]) for kind in overstress.KINDS}
    return worst, len(devices)


def main():
    header, netlist = ngspice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    figures, total = {}, {kind: overstress.Worst(float("-inf"), "", "", 0.0) for kind in overstress.KINDS}
    count = 0
    for fixture in FIXTURES:
        worst, devices = measure(folder, header, netlist, fixture)
        count += devices
        for kind in overstress.KINDS:
            figures[f"{fixture.name}_{kind}_v"] = worst[kind].volts
            total[kind] = overstress.worse(total[kind], worst[kind])
            print(f"{fixture.name} {UNITS[kind]}: {worst[kind].volts:.4f} V, {worst[kind].device}"
                  f" {worst[kind].pair[0]}-{worst[kind].pair[1]} at {worst[kind].time * 1e9:.2f} ns,"
                  f" {worst[kind].case}", file=sys.stderr)

    bench.print_figures({"max_stress_v": total["stress"].volts,
                         "inverted_bulk_v": total["inverted_bulk"].volts,
                         "junction_reverse_v": total["junction_reverse"].volts,
                         "junction_forward_v": total["junction_forward"].volts,
                         **figures, "devices": count})


if __name__ == "__main__":
    bench.run("overstress", main, overstress.OverstressError)
