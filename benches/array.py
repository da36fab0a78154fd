"""End-point linearity of the extracted capacitor array alone, resolved by charge balance."""

import os
import sys
from pathlib import Path

import numpy as np

from waksar import bench, model, ngspice
from waksar.measure import code_with_residue, endpoint_inl


def main():
    header, netlist = ngspice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vref = float(os.environ["SIGNOFF_VREF"])
    common_mode = float(os.environ["SIGNOFF_VICM"])
    pairs = model.array_capacitances(folder, header, netlist)

    # nothing in the model's own capacitors: every value comes from the matrix
    empty = np.zeros(10)
    parameters = model.Parameters(vref=vref, dac_p=empty, dac_n=empty, bank_p=np.zeros((2, 4)),
                                  bank_n=np.zeros((2, 4)), couplings=pairs)
    inputs = np.linspace(-0.9 * vref, 0.9 * vref, 9)
    inl = {}
    for bank, name in enumerate("ab"):
        points = [code_with_residue(code, residue) for code, residue in
                  (model.convert(parameters, [common_mode + value / 2] * 4, [common_mode - value / 2] * 4,
                                 bank) for value in inputs)]
        inl[name] = endpoint_inl(inputs, points)
        print(f"bank {name}: " + " ".join(f"{point:.3f}" for point in points), file=sys.stderr)

    # matching that this sample drew: the MSB against the rest of its DAC, and the LSB unit
    for side in "pn":
        bits = [pairs[(f"dac{side}", f"b{side}{bit}")] for bit in model.BIT_NAMES]
        bench.print_figures({f"msb_ratio_{side}": bits[0] / sum(bits[1:])}, digits=6)
        bench.print_figures({f"lsb_unit_{side}_ff": bits[8]})
    bench.print_figures({"inl_bank_a_lsb": inl["a"], "inl_bank_b_lsb": inl["b"], "inl_lsb": max(inl.values())})


if __name__ == "__main__":
    bench.run("array", main)
