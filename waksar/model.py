"""Behavioural model of waksar: boxcar sampling, charge sharing, monotonic SAR and comparator."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import LSB_NODE, code_with_residue, sndr_db
from .ngspice import SimulationError, inline_project, mismatch_header, run

UNIT_FF = 9.25
BANK_UNITS = 120
DAC_UNITS = [256, 128, 64, 32, 16, 8, 4, 2, 1]

# start-up search of the sequencer
TRIM_BITS = 6
MID_TRIM = 31.5
VOTES = 16
MAJORITY = 9


# every net of cap_array; ground stands for vss and the substrate
BIT_NAMES = [str(bit) for bit in range(8, -1, -1)] + ["d"]
GROUND = "vss"
NETS = [GROUND] + [f"{kind}{side}{name}" for side in "pn" for kind, names in
                   (("dac", [""]), ("b", BIT_NAMES), ("ta", "0123"), ("tb", "0123")) for name in names]


@dataclass
class Parameters:
    vref: float = 1.2
    # capacitors in fF, per side: DAC node to each bit's bottom plate, MSB first, then the dummy;
    # banks [bank][capacitor] from top plate to vss
    dac_p: np.ndarray = field(default_factory=lambda: np.array(DAC_UNITS + [1]) * UNIT_FF)
    dac_n: np.ndarray = field(default_factory=lambda: np.array(DAC_UNITS + [1]) * UNIT_FF)
    bank_p: np.ndarray = field(default_factory=lambda: np.full((2, 4), BANK_UNITS * UNIT_FF))
    bank_n: np.ndarray = field(default_factory=lambda: np.full((2, 4), BANK_UNITS * UNIT_FF))
    node_parasitic_ff: float = 0.0
    # further capacitance between any two nets of NETS, in fF, as extracted
    couplings: dict = field(default_factory=dict)
    comparator_offset_v: float = 0.0
    comparator_noise_v: float = 0.0
    input_noise_v: float = 0.0

    def matrix(self):
        """Capacitance between every pair of NETS, in fF."""
        index = {name: position for position, name in enumerate(NETS)}
        matrix = np.zeros((len(NETS), len(NETS)))

        def add(first, second, value):
            if first not in index or second not in index:
                raise ValueError(f"no net {first if first not in index else second} in cap_array")
            if first != second:
                matrix[index[first], index[second]] += value
                matrix[index[second], index[first]] += value

        for side, dac, banks in (("p", self.dac_p, self.bank_p), ("n", self.dac_n, self.bank_n)):
            for bit, value in zip(BIT_NAMES, dac):
                add(f"dac{side}", f"b{side}{bit}", value)
            for bank, values in zip("ab", banks):
                for capacitor, value in enumerate(values):
                    add(f"t{bank}{side}{capacitor}", GROUND, value)
            add(f"dac{side}", GROUND, self.node_parasitic_ff)
        for (first, second), value in self.couplings.items():
            add(first, second, value)
        return matrix


class SharedNodes:
    """Charge balance of one bank shared onto the DAC, both sides at once.

    Each side's node is its DAC top plate joined to the bank's four top plates. Every other net
    is driven: bottom plates at VREF or ground, everything else at a constant voltage, which
    therefore acts as ground. Couplings between the two nodes are solved together.
    """

    def __init__(self, parameters, bank):
        self.vref = parameters.vref
        self.matrix = parameters.matrix()
        index = {name: position for position, name in enumerate(NETS)}
        self.nodes = [[index[f"dac{side}"]] + [index[f"t{'ab'[bank]}{side}{k}"] for k in range(4)]
                      for side in "pn"]
        self.bits = [[index[f"b{side}{bit}"] for bit in BIT_NAMES] for side in "pn"]
        node = [self.matrix[members].sum(axis=0) for members in self.nodes]
        inside = np.zeros((2, len(NETS)), dtype=bool)
        for side, members in enumerate(self.nodes):
            inside[side, members] = True
        totals = [node[side][~inside[side]].sum() for side in range(2)]
        cross = node[0][inside[1]].sum()
        self.inverse = np.linalg.inv(np.array([[totals[0], -cross], [-cross, totals[1]]]))
        # node voltage change, both sides, when one bottom plate falls from VREF to ground
        self.steps = [[-self.vref * self.inverse @ np.array([node[0][bit], node[1][bit]])
                       for bit in self.bits[side]] for side in range(2)]
        self.coupling = node

    def share(self, samples_p, samples_n):
        """Both node voltages once the samples are shared onto the reset DAC."""
        before = np.zeros(len(NETS))
        for side, samples in enumerate((samples_p, samples_n)):
            before[self.nodes[side][0]] = self.vref
            before[self.nodes[side][1:]] = samples
            before[self.bits[side]] = self.vref
        charge = before * self.matrix.sum(axis=1) - self.matrix @ before
        driven = [self.coupling[side][np.concatenate(self.bits)].sum() * self.vref for side in range(2)]
        right = np.array([charge[self.nodes[side]].sum() + driven[side] for side in range(2)])
        return self.inverse @ right


@dataclass
class Array:
    """MIM units of every plate pair of cap_array and the parasitic capacitance (fF) between its nets."""
    units: dict
    parasitics: dict

    def dac(self, side):
        return np.array([self.units.get((f"dac{side}", f"b{side}{bit}"), 0) for bit in BIT_NAMES])

    def bank(self, side):
        return np.array([[self.units.get((f"t{name}{side}{index}", GROUND), 0) for index in range(4)]
                         for name in "ab"])

    def parameters(self, unit_ff, seed=None, unit_sigma=None, **values):
        """Model parameters with each unit drawn with relative spread `unit_sigma`, or nominal without a seed."""
        if seed is not None and unit_sigma is None:
            raise ValueError("a mismatch draw needs the unit's sigma")
        rng = np.random.default_rng(seed) if seed is not None else None

        def capacitance(units):
            units = np.asarray(units, dtype=float)
            if rng is None:
                return units * unit_ff
            return unit_ff * (units + rng.normal(0, unit_sigma, units.shape) * np.sqrt(units))

        expected = {(f"dac{side}", f"b{side}{bit}") for side in "pn" for bit in BIT_NAMES}
        expected |= {(f"t{name}{side}{index}", GROUND) for side in "pn" for name in "ab" for index in range(4)}
        couplings = dict(self.parasitics)
        for pair, count in sorted(self.units.items()):
            if pair not in expected:
                couplings[pair] = couplings.get(pair, 0.0) + float(capacitance(count))
        return Parameters(dac_p=capacitance(self.dac("p")), dac_n=capacitance(self.dac("n")),
                          bank_p=capacitance(self.bank("p")), bank_n=capacitance(self.bank("n")),
                          couplings=couplings, **values)


def spice_number(text):
    """A SPICE value such as 1.2e-14, 40f or 3.5pF."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE value: {text}")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def read_array(netlist_text):
    """MIM units and parasitic capacitors of cap_array, from its schematic or its flat extraction.

    Ground is vss and any net tied to node 0 through less than one ohm (Magic's substrate). A net
    that is neither a port nor ground is a floating piece of metal, such as a dummy's plate, and
    is folded into the capacitance between the ports that it couples.
    """
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, units, wires, grounded, inside = None, [], [], {"0", "gnd", GROUND}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "cap_array"
            if inside:
                ports = set(words[2:])
        elif keyword.startswith(".ends"):
            inside = False
        elif not inside:
            continue
        elif keyword.startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in words:
            if "w=2" not in words or "l=2" not in words:
                raise ValueError(f"cap_array holds a MIM other than the 2 x 2 um unit: {line}")
            units.append((words[1], words[2]))
        elif keyword.startswith("c") and len(words) >= 4:
            wires.append((words[1], words[2], spice_number(words[3]) * 1e15))
        elif keyword.startswith("r") and len(words) >= 4:
            value = spice_number(words[3])
            if value < 1.0 and grounded & {words[1], words[2]}:
                grounded |= {words[1], words[2]}
            elif value < 1e12:
                raise ValueError(f"cap_array extraction has resistance, which this reader cannot fold: {line}")
    if not ports or not units:
        raise ValueError("no cap_array subcircuit with MIM units in the netlist")

    def net(name):
        return GROUND if name in grounded else name

    counts = {}
    for top, bottom in units:
        top, bottom = net(top), net(bottom)
        if top == bottom:
            continue
        for name in (top, bottom):
            if name != GROUND and name not in ports:
                raise ValueError(f"a MIM unit of cap_array ends on the inner net {name}")
        counts[(top, bottom)] = counts.get((top, bottom), 0) + 1

    # Maxwell matrix over every net but ground, then the inner nets folded away
    names = sorted({net(name) for first, second, _ in wires for name in (first, second)} - {GROUND},
                   key=lambda name: (name not in ports, name))
    index = {name: position for position, name in enumerate(names)}
    maxwell = np.zeros((len(names), len(names)))
    for first, second, value in wires:
        first, second = net(first), net(second)
        for name, other in ((first, second), (second, first)):
            if name != GROUND:
                maxwell[index[name], index[name]] += value
                if other != GROUND:
                    maxwell[index[name], index[other]] -= value
    kept = sum(name in ports for name in names)
    if kept < len(names):
        inner = maxwell[kept:, kept:]
        maxwell = maxwell[:kept, :kept] - maxwell[:kept, kept:] @ np.linalg.solve(inner, maxwell[kept:, :kept])

    parasitics = {}
    for row in range(kept):
        pairs = [((names[row], GROUND), maxwell[row].sum())]
        pairs += [((names[row], names[column]), -maxwell[row, column]) for column in range(row + 1, kept)]
        for pair, value in pairs:
            if abs(value) > 1e-9:
                parasitics[tuple(sorted(pair, key=NETS.index))] = value
    return Array(counts, parasitics)


def convert(parameters, positive, negative, bank=0, rng=None, nodes=None):
    """One conversion of four samples per side; returns (code, residue at the node in V)."""
    p = parameters
    nodes = nodes or SharedNodes(p, bank)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if rng is not None and p.input_noise_v > 0:
        # the sampling network's noise, referred to the differential input of one conversion
        shift = rng.normal(0, p.input_noise_v) / 2
        positive = positive + shift
        negative = negative - shift
    node_p, node_n = nodes.share(positive, negative)

    code = 0
    for step in range(10):
        difference = node_p - node_n + p.comparator_offset_v
        if rng is not None and p.comparator_noise_v > 0:
            difference += rng.normal(0, p.comparator_noise_v)
        decision = difference > 0
        code = 2 * code + int(decision)
        if step < 9:
            change_p, change_n = nodes.steps[0 if decision else 1][step]
            node_p += change_p
            node_n += change_n
    return code, node_p - node_n + p.comparator_offset_v


def dc_transfer(parameters, inputs, common_mode=0.9, bank=0):
    """Code plus residue at DC differential inputs, noiseless, as the linearity bench reads it."""
    points = []
    nodes = SharedNodes(parameters, bank)
    for value in inputs:
        code, residue = convert(parameters, [common_mode + value / 2] * 4, [common_mode - value / 2] * 4,
                                bank, nodes=nodes)
        points.append(code_with_residue(code, residue))
    return np.array(points)


def boxcar_response(parameters, frequency, amplitude, phase, common_mode=0.9, bank=0):
    """Differential shared node voltage for a tone sampled four times, 250 ns apart."""
    times = np.arange(4) * 250e-9
    signal = amplitude / 2 * np.sin(2 * np.pi * frequency * times + phase)
    node_p, node_n = SharedNodes(parameters, bank).share(common_mode + signal, common_mode - signal)
    return node_p - node_n


def sine_record(parameters, count, cycles, level_dbfs=-1.0, first_bank=0, rng=None, common_mode=0.9):
    """Codes of a tone with exactly `cycles` periods in `count` conversions at 1 MS/s.

    Conversion j takes its four samples at j us + k 250 ns, k = 0 to 3, on bank (first_bank + j) mod 2.
    Returns the codes and the tone's frequency.
    """
    rate = 1e6
    tone = cycles / count * rate
    amplitude = 10 ** (level_dbfs / 20) * parameters.vref
    codes = np.empty(count, dtype=int)
    nodes = [SharedNodes(parameters, bank) for bank in (0, 1)]
    for index in range(count):
        bank = (first_bank + index) % 2
        times = index / rate + np.arange(4) * 250e-9
        value = amplitude * np.sin(2 * np.pi * tone * times)
        codes[index], _ = convert(parameters, common_mode + value / 2, common_mode - value / 2, bank, rng,
                                  nodes[bank])
    return codes, tone


def sine_sndr(parameters, frequency=20e3, level_dbfs=-1.0, count=4096, seed=1):
    """SNDR of a coherent tone near `frequency`, converted at 1 MS/s with the boxcar in front."""
    cycles = int(round(frequency / 1e6 * count)) | 1
    codes, tone = sine_record(parameters, count, cycles, level_dbfs, rng=np.random.default_rng(seed))
    return sndr_db(codes, 1e6, tone), tone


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


def unit_matching(folder, header, count=1000, seed=1):
    """Mean in fF and relative sigma of `count` separate MIM units, each with its own mismatch draw."""
    mismatched = mismatch_header(header, folder, seed)
    units = "\n".join(f"Vdrive{k} plate{k} 0 dc 0 ac 1\nXunit{k} plate{k} 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
                      for k in range(count))
    readings = "\n".join(f"let unit = abs(imag(i(vdrive{k}))) / (2 * pi * 1e6) * 1e15\necho \"unit{k} = $&unit\""
                         for k in range(count))
    deck = Path(folder) / "model_matching.sp"
    deck.write_text(f"""* separate MIM units with the kit's mismatch
.include {mismatched}
{units}
.control
set num_threads=1
ac lin 1 1meg 1meg
{readings}
.endc
.end
""")
    figures = run(deck)
    values = np.array([figures.get(f"unit{k}", np.nan) for k in range(count)])
    if np.isnan(values).any() or not 1.0 < values.mean() < 100.0:
        raise SimulationError(f"{deck}: not every unit was read")
    sigma = values.std(ddof=1) / values.mean()
    if not 0 < sigma < 0.05:
        raise SimulationError(f"{deck}: unit spread {sigma:.2e} shows no mismatch acting")
    return float(values.mean()), float(sigma)


MATRIX_FREQUENCY = 1e6


def array_ports(netlist):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "cap_array":
            return words[2:]
    raise SimulationError(f"{netlist}: no cap_array subcircuit")


def capacitance_matrix(folder, header, netlist):
    """Capacitance in fF between every pair of signal ports, and from each to vss, at this sample.

    Each port in turn is driven with 1 V of AC while the others sit at AC ground, and every
    source's current gives one row of the matrix.
    """
    nets = array_ports(netlist)
    names = [name for name in nets if name != GROUND]
    sources = "\n".join(f"V{name} {name} 0 dc 0 ac 0" for name in names)
    runs = []
    for drive in names:
        runs.append(f"alter V{drive} acmag = 1\nac lin 1 {MATRIX_FREQUENCY:g} {MATRIX_FREQUENCY:g}")
        for name in names:
            runs.append(f"let c = imag(i(V{name})) / (2 * pi * {MATRIX_FREQUENCY:g}) * 1e15\n"
                        f"echo \"c_{drive}.{name} = $&c\"")
        runs.append(f"alter V{drive} acmag = 0")
    deck = Path(folder) / "array.sp"
    deck.write_text(f"""* cap_array capacitance matrix at this corner and sample
.include {header}
.include {netlist}
Xarray {" ".join("0" if net == GROUND else net for net in nets)} cap_array
{sources}
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
""")
    figures = run(deck)
    matrix = np.zeros((len(names), len(names)))
    for row, drive in enumerate(names):
        for column, name in enumerate(names):
            key = f"c_{drive}.{name}"
            if key not in figures:
                raise SimulationError(f"{deck}: no current for {key}")
            matrix[row, column] = figures[key]
    if not np.allclose(matrix, matrix.T, rtol=1e-3, atol=1e-3):
        raise SimulationError(f"{deck}: capacitance matrix is not symmetric")
    return names, matrix


def array_capacitances(folder, header, netlist):
    """Every capacitance of cap_array as Parameters.couplings takes it: pairs of nets and each net to vss."""
    names, matrix = capacitance_matrix(folder, header, netlist)
    pairs = {}
    for row, first in enumerate(names):
        pairs[(first, GROUND)] = -matrix[row].sum()
        for column in range(row + 1, len(names)):
            pairs[(first, names[column])] = matrix[row, column]
    return pairs


@dataclass
class Trim:
    """Flip point of the trimmed comparator in V at the DAC node, as the trim bench measures it."""
    offset_v: float
    step_v: float
    half_v: float

    def flip(self, code, half=False):
        return self.offset_v - (code - MID_TRIM) * self.step_v + (self.half_v if half else 0.0)


def calibrate(trim, comparator_noise_v=0.0, held_noise_v=0.0, rng=None):
    """Trim code at the end of the start-up search, with both inputs at common mode.

    Each step sets the next bit, waits out its settling cycles (taken as settled here) and keeps
    the bit when at least MAJORITY of VOTES decisions read below zero. The half step is on
    throughout, so the search rounds rather than truncates. The sampled noise of the calibration
    bank is held through the whole search, so it enters once, as an offset.
    """
    noisy = rng is not None
    held = rng.normal(0, held_noise_v) if noisy and held_noise_v > 0 else 0.0
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        difference = np.full(VOTES, held - trim.flip(trial, half=True))
        if noisy and comparator_noise_v > 0:
            difference += rng.normal(0, comparator_noise_v, VOTES)
        if np.count_nonzero(difference <= 0) >= MAJORITY:
            code = trial
    return code


def residual_offset_lsb(trim, code):
    """Offset left at the comparator after calibration, in LSB at the input."""
    return trim.flip(code) / LSB_NODE


def calibration_trials(trim, comparator_noise_v, held_noise_v, trials, seed):
    """Residual offsets in LSB of `trials` noisy searches on one comparator."""
    rng = np.random.default_rng(seed)
    return np.array([residual_offset_lsb(trim, calibrate(trim, comparator_noise_v, held_noise_v, rng))
                     for _ in range(trials)])


def measured_trim(folder, header, netlist, root, seed):
    """Offset, trim step and half step of the trim bench at this corner and mismatch seed."""
    mismatched = mismatch_header(header, folder, seed)
    title, body = inline_project((Path(root) / "benches" / "trim.sp").read_text(), root).split("\n", 1)
    deck = Path(folder) / f"model_trim_seed{seed}.sp"
    deck.write_text(f"{title}\n.include {mismatched}\n.include {netlist}\n{body}\n")
    figures = run(deck)
    missing = {"offset_mv", "step_mv", "half_mv"} - figures.keys()
    if missing:
        raise SimulationError(f"{deck}: no {', '.join(sorted(missing))}")
    if not 0 < figures["step_mv"] < 2 or not 0 < figures["half_mv"] < figures["step_mv"]:
        raise SimulationError(f"{deck}: trim step {figures['step_mv']} mV, half step {figures['half_mv']} mV")
    return Trim(1e-3 * figures["offset_mv"], 1e-3 * figures["step_mv"], 1e-3 * figures["half_mv"])


@dataclass
class Calibration:
    """Offsets of the trim bench's comparators and what the start-up search leaves of them, in LSB."""
    trims: dict
    codes: dict
    residuals: dict

    def before(self):
        return np.array([trim.offset_v / LSB_NODE for trim in self.trims.values()])

    def after(self):
        return np.concatenate(list(self.residuals.values()))

    def calibrated_offset_v(self, seed):
        """Offset that the converter's comparator keeps after a noiseless search, as Parameters takes it."""
        return -self.trims[seed].flip(self.codes[seed])


def calibration_statistics(folder, header, netlist, root, seeds, trials, comparator_noise_v, held_noise_v):
    """The start-up search over `trials` noise draws on the comparator of each mismatch seed."""
    trims, codes, residuals = {}, {}, {}
    for seed in seeds:
        trims[seed] = measured_trim(folder, header, netlist, root, seed)
        codes[seed] = calibrate(trims[seed])
        residuals[seed] = calibration_trials(trims[seed], comparator_noise_v, held_noise_v, trials, seed)
    return Calibration(trims, codes, residuals)
