"""Terminal-pair voltages of every MOS device under a deck's subcircuit instances."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")
TERMINALS = "dgsb"

# Kinds of figure, after the section Device ratings of the plan. "stress" is every oxide and
# channel pair: gate to source, gate to drain and drain to source at every instant, and gate to
# bulk while the gate does not invert the channel. Gate to bulk under inversion faces the depletion
# layer, not the oxide, and is reported apart. Junctions are source and drain to bulk, reverse and
# forward.
KINDS = ("stress", "inverted_bulk", "junction_reverse", "junction_forward")


class OverstressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: dict


@dataclass(frozen=True)
class Worst:
    volts: float
    device: str
    pair: str
    time: float
    case: str = ""


def logical_lines(text, source="netlist"):
    """Lines with comments dropped and continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise OverstressError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def read_subcircuits(text, source="netlist"):
    """{name: (ports, [(line number, words)])} of every .subckt, names and nodes in lower case."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text, source):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise OverstressError(f"{source}:{number}: .subckt inside {current}")
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise OverstressError(f"{source}:{number}: .ends with no .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append((number, words))
    if current is not None:
        raise OverstressError(f"{source}: .subckt {current} has no .ends")
    return subcircuits


def split_instance(words):
    """Nodes and model of an X line, whose parameters are the words that hold '='."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise OverstressError(f"instance {words[0]} has no model")
    return positional[:-1], positional[-1]


def devices_of(subcircuits, cell, nodes, prefix, source="netlist"):
    """MOS devices of one instance of `cell`, with terminals on the deck's node names.

    `nodes` are the instance's nodes in the parent and `prefix` its path, such as "xsample_p.".
    """
    if cell not in subcircuits:
        raise OverstressError(f"{source}: no subcircuit {cell}")
    ports, body = subcircuits[cell]
    if len(ports) != len(nodes):
        raise OverstressError(f"{source}: {prefix.rstrip('.')} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
    outside = dict(zip(ports, nodes))

    def resolve(node):
        if node in GROUND:
            return "0"
        return outside.get(node, prefix + node)

    found = []
    for number, words in body:
        kind = words[0][0]
        if kind == "x":
            inner, model = split_instance(words)
            path = prefix + words[0]
            if MOS_MODEL.match(model):
                if len(inner) != 4:
                    raise OverstressError(f"{source}:{number}: {words[0]} has {len(inner)} terminals")
                found.append(Device(path, model, dict(zip(TERMINALS, map(resolve, inner)))))
            elif model in subcircuits:
                found += devices_of(subcircuits, model, [resolve(node) for node in inner], path + ".", source)
            elif not model.startswith(KIT_PREFIX):
                raise OverstressError(f"{source}:{number}: {words[0]} instantiates unknown {model}")
        elif kind in "rcld" or words[0] == ".param":
            continue
        else:
            # A bare M device or anything else could hide a transistor from the check.
            raise OverstressError(f"{source}:{number}: cannot read '{' '.join(words)}' in {cell}")
    return found


def deck_devices(netlist_text, deck_text, cells, netlist="netlist", deck="deck"):
    """MOS devices of every top-level instance in `deck_text` of a cell named in `cells`."""
    subcircuits = read_subcircuits(netlist_text, netlist)
    devices, seen = [], set()
    for number, line in logical_lines(deck_text, deck):
        words = line.lower().split()
        if words[0][0] != "x":
            continue
        nodes, model = split_instance(words)
        if model in cells:
            devices += devices_of(subcircuits, model, ["0" if node in GROUND else node for node in nodes],
                                  words[0] + ".", netlist)
            seen.add(model)
    missing = set(cells) - seen
    if missing:
        raise OverstressError(f"{deck}: no instance of {', '.join(sorted(missing))}")
    if not devices:
        raise OverstressError(f"{deck}: no MOS device under the cells")
    return devices


def nodes_of(devices):
    """Every node a device touches, ground left out, in a stable order."""
    return sorted({node for device in devices for node in device.nodes.values() if node != "0"})


def read_waves(path, nodes):
    """{node: wave} and time from a wrdata file written with wr_singlescale and wr_vecnames.

    Every node must be in the header, and every row must hold one number a column.
    """
    path = Path(path)
    if not path.is_file():
        raise OverstressError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise OverstressError(f"{path}: fewer than two rows")
    header = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    if header[0] != "time":
        raise OverstressError(f"{path}: header does not start with time")
    absent = [node for node in nodes if node not in header]
    if absent:
        raise OverstressError(f"{path}: no column for {', '.join(absent[:5])}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise OverstressError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise OverstressError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise OverstressError(f"{path}: values not finite or time not rising")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(header) if index}


def polarity(device):
    """+1 for an NMOS, -1 for a PMOS, from the kit's model name."""
    if "__nfet" in device.model:
        return 1
    if "__pfet" in device.model:
        return -1
    raise OverstressError(f"{device.name}: {device.model} is neither an nfet nor a pfet")


def device_figures(device, waves, zero):
    """{kind: {pair: wave}} of one device, each wave that pair's figure of that kind over time."""
    volts = {terminal: waves[node] if node != "0" else zero for terminal, node in device.nodes.items()}
    d, g, s, b = (volts[terminal] for terminal in TERMINALS)
    sign = polarity(device)

    # An NMOS channel is inverted while its gate is above the lower of source and drain; a PMOS
    # channel while its gate is below the higher.
    if sign > 0:
        inverted = g > np.minimum(d, s)
    else:
        inverted = g < np.maximum(d, s)
    gate_bulk = np.abs(g - b)
    stress = {"gs": np.abs(g - s), "gd": np.abs(g - d), "ds": np.abs(d - s),
              "gb": np.where(inverted, 0.0, gate_bulk)}
    reverse = {"db": sign * (d - b), "sb": sign * (s - b)}
    forward = {"db": -reverse["db"], "sb": -reverse["sb"]}
    return {"stress": stress, "inverted_bulk": {"gb": np.where(inverted, gate_bulk, 0.0)},
            "junction_reverse": reverse, "junction_forward": forward}


def worst_of(devices, time, waves, case=""):
    """{kind: Worst} over every device, pair and instant of one record."""
    zero = np.zeros_like(time)
    worst = {kind: Worst(float("-inf"), "", "", 0.0, case) for kind in KINDS}
    for device in devices:
        for kind, pairs in device_figures(device, waves, zero).items():
            for pair, wave in pairs.items():
                index = int(np.argmax(wave))
                if wave[index] > worst[kind].volts:
                    worst[kind] = Worst(float(wave[index]), device.name, pair, float(time[index]), case)
    return worst


def prove(proof, waves, where=""):
    """Fail a record that does not show what its case was set up to do.

    Each entry of `proof` is (node, lowest, highest): the node must reach below lowest and above
    highest, or start within 10 mV of lowest when highest is None.
    """
    for node, lowest, highest in proof:
        wave = waves.get(node)
        if wave is None:
            raise OverstressError(f"{where}: no record of {node}")
        if highest is None:
            if abs(wave[0] - lowest) > 0.01:
                raise OverstressError(f"{where}: {node} starts at {wave[0]:.3f} V, not {lowest:g} V")
        elif wave.min() > lowest or wave.max() < highest:
            raise OverstressError(f"{where}: {node} spans {wave.min():.3f} to {wave.max():.3f} V,"
                                  f" not {lowest:g} to {highest:g} V")


def worse(first, second):
    return second if second.volts > first.volts else first
