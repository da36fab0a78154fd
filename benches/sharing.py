"""Converter gain set by the extracted array and the switch junctions on each bank top plate."""

import os
from pathlib import Path

import numpy as np

from waksar import bench, model, ngspice

BANK_CAPACITORS = 4


def junction_ff(folder, header, netlist, vdd, level, node_level):
    """Capacitance that the switches of one bank capacitor hang on its top plate, all off.

    The share and calibration cells serve several capacitors, whose other plates sit at the same level.
    """
    deck = Path(folder) / "junction.sp"
    deck.write_text(f"""* switch junctions on one bank top plate while it holds
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vinput input 0 {level}
vcommon common 0 {level}
vnode node 0 {node_level}
vplate plate 0 dc {level} ac 1
vother other 0 {level}
Xsample input plate 0 vdd vdd 0 bootstrap_switch
Xshare plate other other other node 0 0 share_switch
Xcal plate other other other other other other other common 0 0 cal_switch
.control
set num_threads=1
ac lin 1 1meg 1meg
let junction = -imag(i(vplate)) / (2 * pi * 1e6) * 1e15
echo "junction_ff = $&junction"
.endc
.end
""")
    value = ngspice.run(deck).get("junction_ff", 0.0)
    if not 0.1 < value < 1000:
        raise ngspice.SimulationError(f"{deck}: no plausible junction capacitance")
    return value


def gain(parameters, bank, common_mode):
    """Code per input volt against the ideal 512 codes per VREF, and the node's share of the input."""
    nodes = model.SharedNodes(parameters, bank)
    step = 0.1
    high = np.subtract(*nodes.share([common_mode + step / 2] * 4, [common_mode - step / 2] * 4))
    low = np.subtract(*nodes.share([common_mode - step / 2] * 4, [common_mode + step / 2] * 4))
    share = (high - low) / (2 * step)
    # the node's differential change over all nine P-side steps, as the SAR sees them
    swing = -sum(change_p - change_n for change_p, change_n in nodes.steps[0][:9])
    unit_step = swing / 511
    return share * parameters.vref / (512 * unit_step), share


def main():
    header, netlist = ngspice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    common_mode = float(os.environ["SIGNOFF_VICM"])

    # The node sits near (vin + VREF) / 2 while a bank holds, and the top plate at the input.
    junction = junction_ff(folder, header, netlist, vdd, common_mode, (common_mode + vref) / 2)
    pairs = model.array_capacitances(folder, header, netlist)
    for side in "pn":
        for bank in "ab":
            for index in range(BANK_CAPACITORS):
                key = (f"t{bank}{side}{index}", model.GROUND)
                pairs[key] = pairs.get(key, 0.0) + junction
    empty = np.zeros(10)
    parameters = model.Parameters(vref=vref, dac_p=empty, dac_n=empty, bank_p=np.zeros((2, 4)),
                                  bank_n=np.zeros((2, 4)), couplings=pairs)

    # a bank capacitor unit with its own share of strap, as the DAC's MSB units are drawn
    unit = pairs[("dacp", "bp8")] / 256
    gains, figures = {}, {}
    for bank, name in enumerate("ab"):
        gains[name], figures[f"sharing_gain_{name}"] = gain(parameters, bank, common_mode)
    error = max(gains.values(), key=lambda value: abs(value - 1)) - 1
    figures.update(junction_ff=junction, unit_with_strap_ff=unit, gain_error_pct=100 * error,
                   bank_unit_change=-error * 512 / BANK_CAPACITORS, units_per_junction_ff=1 / unit)
    bench.print_figures(figures, digits=5)


if __name__ == "__main__":
    bench.run("sharing", main)
