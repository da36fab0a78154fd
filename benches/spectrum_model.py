"""The spectrum record through the model at one corner, with its parameters from block runs there."""

import json
import os
from pathlib import Path

import numpy as np

from waksar import bench, model
from waksar.measure import coherent_sndr_db
from waksar.ngspice import signoff_includes
from waksar.noise import measure as measure_noise

ROOT = Path(__file__).resolve().parent.parent

# the record of benches/spectrum.sp: bank B converts first after calibration
CONVERSIONS = 64
CYCLES = 1
LEVEL_DBFS = -1.0
FIRST_BANK = 1
NOISE_SEED = 1


def main():
    header, netlist = signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    vref, common_mode = float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VICM"])

    # block runs at this corner
    unit_ff = model.unit_capacitance_ff(folder, header)
    array = model.read_array(Path(netlist).read_text())
    noise = measure_noise(folder, header, netlist, ROOT, vdd, temperature)

    # The noiseless record is the one to set beside the transistors. The noisy one adds the
    # comparator and sampling noise of the noise bench, which no transient can show.
    noiseless = array.parameters(unit_ff, vref=vref)
    noisy = array.parameters(unit_ff, vref=vref, comparator_noise_v=1e-3 * noise["comparator_node_mv"],
                             input_noise_v=1e-3 * noise["sampling_input_mv"])
    codes, tone = model.sine_record(noiseless, CONVERSIONS, CYCLES, LEVEL_DBFS, FIRST_BANK,
                                    common_mode=common_mode)
    noisy_codes, _ = model.sine_record(noisy, CONVERSIONS, CYCLES, LEVEL_DBFS, FIRST_BANK,
                                       np.random.default_rng(NOISE_SEED), common_mode)

    record = {"corner": os.environ["SIGNOFF_CORNER"], "tone_hz": tone, "codes": codes.tolist(),
              "noisy_codes": noisy_codes.tolist(), "noise_seed": NOISE_SEED, "unit_ff": unit_ff,
              "comparator_node_mv": noise["comparator_node_mv"], "sampling_input_mv": noise["sampling_input_mv"]}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    bench.print_figures({"sndr_db": coherent_sndr_db(codes, CYCLES), "sndr_noisy_db": coherent_sndr_db(noisy_codes, CYCLES),
                         "unit_ff": unit_ff, "comparator_node_mv": noise["comparator_node_mv"],
                         "sampling_input_mv": noise["sampling_input_mv"]})


if __name__ == "__main__":
    bench.run("spectrum_model", main)
