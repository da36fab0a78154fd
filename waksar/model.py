"""Behavioural model of waksar: boxcar sampling, charge sharing, monotonic SAR and comparator."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import code_with_residue, sndr_db
from .ngspice import SimulationError, run

UNIT_FF = 9.25
BANK_UNITS = 122
DAC_UNITS = [256, 128, 64, 32, 16, 8, 4, 2, 1]

# The kit's MIM matching: sigma of C is 0.47% um over the square root of the drawn area plus
# its edge allowance, about 0.22% for a 2 x 2 um unit.
MIM_MATCHING_UM = 4.7e-3
UNIT_EDGE_UM = 0.15
UNIT_SIGMA = MIM_MATCHING_UM / (2.0 + UNIT_EDGE_UM)


@dataclass
class Parameters:
    vref: float = 1.2
    # capacitors in fF, per side: DAC bits MSB first then the dummy, banks [bank][capacitor]
    dac_p: np.ndarray = field(default_factory=lambda: np.array(DAC_UNITS + [1]) * UNIT_FF)
    dac_n: np.ndarray = field(default_factory=lambda: np.array(DAC_UNITS + [1]) * UNIT_FF)
    bank_p: np.ndarray = field(default_factory=lambda: np.full((2, 4), BANK_UNITS * UNIT_FF))
    bank_n: np.ndarray = field(default_factory=lambda: np.full((2, 4), BANK_UNITS * UNIT_FF))
    node_parasitic_ff: float = 0.0
    comparator_offset_v: float = 0.0
    comparator_noise_v: float = 0.0
    input_noise_v: float = 0.0


@dataclass
class Array:
    """Unit counts and wire loads (fF) of cap_array, as drawn in its netlist."""
    dac_p: np.ndarray
    dac_n: np.ndarray
    bank_p: np.ndarray
    bank_n: np.ndarray
    bank_wire_p: np.ndarray
    bank_wire_n: np.ndarray
    node_wire_ff: float

    def parameters(self, unit_ff, seed=None, **values):
        """Model parameters with each unit drawn at the kit's matching, or nominal without a seed."""
        rng = np.random.default_rng(seed) if seed is not None else None

        def capacitance(units):
            units = np.asarray(units, dtype=float)
            if rng is None:
                return units * unit_ff
            return unit_ff * (units + rng.normal(0, UNIT_SIGMA, units.shape) * np.sqrt(units))

        return Parameters(dac_p=capacitance(self.dac_p), dac_n=capacitance(self.dac_n),
                          bank_p=capacitance(self.bank_p) + self.bank_wire_p,
                          bank_n=capacitance(self.bank_n) + self.bank_wire_n,
                          node_parasitic_ff=self.node_wire_ff, **values)


def read_array(netlist_text):
    """Count the MIM units of every plate pair of cap_array and add up its wire loads."""
    units, wires, inside = {}, {}, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "cap_array"
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in words:
            if "w=2" not in words or "l=2" not in words:
                raise ValueError(f"cap_array holds a MIM other than the 2 x 2 um unit: {line}")
            units[(words[1], words[2])] = units.get((words[1], words[2]), 0) + 1
        elif inside and keyword.startswith("c") and len(words) >= 4:
            node = words[1] if words[2] == "vss" else words[2]
            wires[node] = wires.get(node, 0.0) + float(words[3].lower().replace("f", "e-15")) * 1e15
    if not units:
        raise ValueError("no cap_array subcircuit with MIM units in the netlist")

    def dac(side):
        return np.array([units.get((f"dac{side}", f"b{side}{bit}"), 0) for bit in range(8, -1, -1)]
                        + [units.get((f"dac{side}", f"b{side}d"), 0)])

    def bank(side):
        return np.array([[units.get((f"t{name}{side}{index}", "vss"), 0) for index in range(4)]
                         for name in "ab"])

    def bank_wire(side):
        return np.array([[wires.get(f"t{name}{side}{index}", 0.0) for index in range(4)] for name in "ab"])

    return Array(dac("p"), dac("n"), bank("p"), bank("n"), bank_wire("p"), bank_wire("n"),
                 0.5 * (wires.get("dacp", 0.0) + wires.get("dacn", 0.0)))


def shared_node(samples, bank, dac, parasitic_ff, vref):
    """Node voltage once a bank holding `samples` is shared onto a DAC reset to VREF."""
    charge = np.dot(bank, samples) + (dac.sum() + parasitic_ff) * vref
    return charge / (bank.sum() + dac.sum() + parasitic_ff)


def convert(parameters, positive, negative, bank=0, rng=None):
    """One conversion of four samples per side; returns (code, residue at the node in V)."""
    p = parameters
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if rng is not None and p.input_noise_v > 0:
        # the sampling network's noise, referred to the differential input of one conversion
        shift = rng.normal(0, p.input_noise_v) / 2
        positive = positive + shift
        negative = negative - shift
    total_p = p.bank_p[bank].sum() + p.dac_p.sum() + p.node_parasitic_ff
    total_n = p.bank_n[bank].sum() + p.dac_n.sum() + p.node_parasitic_ff
    node_p = shared_node(positive, p.bank_p[bank], p.dac_p, p.node_parasitic_ff, p.vref)
    node_n = shared_node(negative, p.bank_n[bank], p.dac_n, p.node_parasitic_ff, p.vref)

    code = 0
    for step in range(10):
        difference = node_p - node_n + p.comparator_offset_v
        if rng is not None and p.comparator_noise_v > 0:
            difference += rng.normal(0, p.comparator_noise_v)
        decision = difference > 0
        code = 2 * code + int(decision)
        if step < 9:
            if decision:
                node_p -= p.vref * p.dac_p[step] / total_p
            else:
                node_n -= p.vref * p.dac_n[step] / total_n
    return code, node_p - node_n + p.comparator_offset_v


def dc_transfer(parameters, inputs, common_mode=0.9, bank=0):
    """Code plus residue at DC differential inputs, noiseless, as the linearity bench reads it."""
    points = []
    for value in inputs:
        code, residue = convert(parameters, [common_mode + value / 2] * 4, [common_mode - value / 2] * 4, bank)
        points.append(code_with_residue(code, residue))
    return np.array(points)


def boxcar_response(parameters, frequency, amplitude, phase, common_mode=0.9, bank=0):
    """Differential shared node voltage for a tone sampled four times, 250 ns apart."""
    times = np.arange(4) * 250e-9
    signal = amplitude / 2 * np.sin(2 * np.pi * frequency * times + phase)
    node_p = shared_node(common_mode + signal, parameters.bank_p[bank], parameters.dac_p,
                         parameters.node_parasitic_ff, parameters.vref)
    node_n = shared_node(common_mode - signal, parameters.bank_n[bank], parameters.dac_n,
                         parameters.node_parasitic_ff, parameters.vref)
    return node_p - node_n


def sine_sndr(parameters, frequency=20e3, level_dbfs=-1.0, count=4096, seed=1):
    """SNDR of a coherent tone near `frequency`, converted at 1 MS/s with the boxcar in front."""
    rate = 1e6
    cycles = int(round(frequency / rate * count)) | 1
    tone = cycles / count * rate
    amplitude = 10 ** (level_dbfs / 20) * parameters.vref
    rng = np.random.default_rng(seed)
    codes = np.empty(count)
    for index in range(count):
        times = index / rate + np.arange(4) * 250e-9
        value = amplitude * np.sin(2 * np.pi * tone * times)
        codes[index], _ = convert(parameters, 0.9 + value / 2, 0.9 - value / 2, index % 2, rng)
    return sndr_db(codes, rate, tone), tone


def unit_capacitance_ff(folder, header):
    """The 2 x 2 um MIM unit at the corner that the header sets, from a small-signal run."""
    deck = Path(folder) / "model_unit.sp"
    deck.write_text(f"""* one MIM unit at this corner
.include {header}
Vdrive drive 0 dc 0 ac 1
Xunit drive 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = abs(imag(i(vdrive))) / (2 * pi * 1e6) * 1e15
echo "unit_ff = $&unit"
.endc
.end
""")
    figures = run(deck)
    if not 1.0 < figures.get("unit_ff", 0.0) < 100.0:
        raise SimulationError(f"{deck}: no plausible unit capacitance")
    return figures["unit_ff"]
