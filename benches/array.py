"""End-point linearity of the extracted capacitor array alone, resolved by charge balance."""

import os
import sys
from pathlib import Path

import numpy as np

from waksar import model, ngspice
from waksar.measure import RecordError, code_with_residue, endpoint_inl

FREQUENCY = 1e6


def ports(netlist):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "cap_array":
            return words[2:]
    raise ngspice.SimulationError(f"{netlist}: no cap_array subcircuit")


def capacitance_matrix(folder, header, netlist):
    """Capacitance in fF between every pair of signal ports, and from each to vss, at this sample.

    Each port in turn is driven with 1 V of AC while the others sit at AC ground, and every
    source's current gives one row of the matrix.
    """
    names = [name for name in ports(netlist) if name != model.GROUND]
    nets = [model.GROUND if name == model.GROUND else name for name in ports(netlist)]
    sources = "\n".join(f"V{name} {name} 0 dc 0 ac 0" for name in names)
    runs = []
    for drive in names:
        runs.append(f"alter V{drive} acmag = 1\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for name in names:
            runs.append(f"let c = imag(i(V{name})) / (2 * pi * {FREQUENCY:g}) * 1e15\n"
                        f"echo \"c_{drive}.{name} = $&c\"")
        runs.append(f"alter V{drive} acmag = 0")
    deck = Path(folder) / "array.sp"
    deck.write_text(f"""* cap_array capacitance matrix at this corner and sample
.include {header}
.include {netlist}
Xarray {" ".join("0" if net == model.GROUND else net for net in nets)} cap_array
{sources}
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
""")
    figures = ngspice.run(deck)
    matrix = np.zeros((len(names), len(names)))
    for row, drive in enumerate(names):
        for column, name in enumerate(names):
            key = f"c_{drive}.{name}"
            if key not in figures:
                raise ngspice.SimulationError(f"{deck}: no current for {key}")
            matrix[row, column] = figures[key]
    if not np.allclose(matrix, matrix.T, rtol=1e-3, atol=1e-3):
        raise ngspice.SimulationError(f"{deck}: capacitance matrix is not symmetric")
    return names, matrix


def couplings(names, matrix):
    """Every capacitance of the matrix as the model takes it: pairs of nets, and each net to vss."""
    pairs = {}
    for row, first in enumerate(names):
        pairs[(first, model.GROUND)] = -matrix[row].sum()
        for column in range(row + 1, len(names)):
            pairs[(first, names[column])] = matrix[row, column]
    return pairs


def main():
    header, netlist = ngspice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vref = float(os.environ["SIGNOFF_VREF"])
    common_mode = float(os.environ["SIGNOFF_VICM"])
    names, matrix = capacitance_matrix(folder, header, netlist)
    pairs = couplings(names, matrix)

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
        print(f"msb_ratio_{side} = {bits[0] / sum(bits[1:]):.6f}")
        print(f"lsb_unit_{side}_ff = {bits[8]:.4f}")
    print(f"inl_bank_a_lsb = {inl['a']:.4f}")
    print(f"inl_bank_b_lsb = {inl['b']:.4f}")
    print(f"inl_lsb = {max(inl.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RecordError, KeyError, ValueError) as error:
        sys.exit(f"array: {error}")
