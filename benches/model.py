"""SNDR and calibrated offset of the model at one corner, with its parameters from this corner's block simulations."""

import os
import sys
from pathlib import Path

import numpy as np

from waksar import bench, model
from waksar.measure import LSB_NODE, worst
from waksar.ngspice import signoff_includes
from waksar.noise import measure as measure_noise

ROOT = Path(__file__).resolve().parent.parent
MISMATCH_SEEDS = range(1, 11)
CALIBRATION_TRIALS = 200


def main():
    header, netlist = signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # block runs at this corner
    unit_ff = model.unit_capacitance_ff(folder, header)
    _, unit_sigma = model.unit_matching(folder, header)
    array = model.read_array(Path(netlist).read_text())
    noise = measure_noise(folder, header, netlist, ROOT, vdd, temperature)
    comparator_noise_v = 1e-3 * noise["comparator_node_mv"]
    input_noise_v = 1e-3 * noise["sampling_input_mv"]
    values = dict(vref=float(os.environ["SIGNOFF_VREF"]), comparator_noise_v=comparator_noise_v,
                  input_noise_v=input_noise_v)

    # start-up search on the trim bench's comparator of each mismatch seed
    calibration = model.calibration_statistics(folder, header, netlist, ROOT, MISMATCH_SEEDS, CALIBRATION_TRIALS,
                                               comparator_noise_v, input_noise_v / 2)
    for seed, trim in calibration.trims.items():
        residuals = calibration.residuals[seed]
        print(f"seed {seed}: offset {trim.offset_v / LSB_NODE:+.2f} LSB, step {trim.step_v * 1e3:.3f} mV, "
              f"half {trim.half_v * 1e3:.3f} mV, noiseless code {calibration.codes[seed]}, "
              f"after {residuals.mean():+.3f} +- {residuals.std():.3f} LSB", file=sys.stderr)
    after = calibration.after()

    # a tone near 20 kHz at -1 dBFS over seeded capacitor mismatch, each seed with its calibrated offset
    sndr = {}
    for seed in MISMATCH_SEEDS:
        offset_v = calibration.calibrated_offset_v(seed)
        parameters = array.parameters(unit_ff, seed=seed, unit_sigma=unit_sigma, comparator_offset_v=offset_v, **values)
        sndr[f"seed {seed}"], tone = model.sine_sndr(parameters, seed=seed)
    nominal, _ = model.sine_sndr(array.parameters(unit_ff, **values))
    name, value = worst(sndr, larger_is_worse=False)
    print(f"worst SNDR at {name}, tone {tone:.0f} Hz", file=sys.stderr)

    bench.print_figures({"sndr_db": value, "sndr_nominal_db": nominal, "calibrated_offset_mean_lsb": after.mean(),
                         "calibrated_offset_sigma_lsb": after.std(),
                         "calibrated_offset_worst_lsb": np.max(np.abs(after)),
                         "uncalibrated_offset_worst_lsb": np.max(np.abs(calibration.before())),
                         "unit_ff": unit_ff, "unit_sigma_pct": 100 * unit_sigma,
                         "comparator_node_mv": noise["comparator_node_mv"],
                         "sampling_input_mv": noise["sampling_input_mv"]})


if __name__ == "__main__":
    bench.run("model", main)
