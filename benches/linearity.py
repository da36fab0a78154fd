"""End-point linearity of the converter at nine DC inputs, each read as code plus residue."""

import os
import sys
from pathlib import Path

import numpy as np

from waksar import bench, model, ngspice
from waksar.measure import code_with_residue, endpoint_inl, stored_start, valid_codes

ROOT = Path(__file__).resolve().parent.parent


def deck_text(header, netlist, folder):
    template = ngspice.inline_project((ROOT / "benches" / "linearity.sp").read_text(), ROOT, folder)
    title, body = template.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def transistor_points(workdir):
    header, netlist = ngspice.signoff_includes()
    deck = workdir / "linearity.sp"
    deck.write_text(deck_text(header, netlist, workdir.resolve()))
    ngspice.run(deck)

    ready = stored_start(workdir / "ready.txt")
    table, codes = valid_codes(workdir / "linearity.txt", 9, float(os.environ["SIGNOFF_VDD"]) / 2, ["residue"])
    points = []
    for time, code in codes:
        residue = float(np.interp(time, table["time"], table["residue"]))
        points.append(code_with_residue(code, residue))
    return np.array(points), ready


def model_points(workdir, inputs):
    """The same nine inputs through the model, with this corner's unit and the drawn array."""
    header, netlist = ngspice.signoff_includes()
    unit_ff = model.unit_capacitance_ff(workdir, header)
    parameters = model.read_array(Path(netlist).read_text()).parameters(
        unit_ff, vref=float(os.environ["SIGNOFF_VREF"]))
    return model.dc_transfer(parameters, inputs, common_mode=float(os.environ["SIGNOFF_VICM"]))


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    span = 0.9 * float(os.environ["SIGNOFF_VREF"])
    inputs = np.linspace(-span, span, 9)
    points, ready = transistor_points(workdir)
    modelled = model_points(workdir, inputs)
    for value, point, expected in zip(inputs, points, modelled):
        print(f"{value:+.3f} V -> {point:.3f}, model {expected:.3f}", file=sys.stderr)

    inl = endpoint_inl(inputs, points)
    model_inl = endpoint_inl(inputs, modelled)
    figures = dict(ready)
    figures.update({f"point_{index}": point for index, point in enumerate(points)})
    figures.update(inl_lsb=inl, model_inl_lsb=model_inl, model_difference_lsb=abs(inl - model_inl))
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run("linearity", main)
