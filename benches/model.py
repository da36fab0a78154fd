"""SNDR of the model at one corner, with its parameters from this corner's block simulations."""

import os
import sys
from pathlib import Path

from waksar import model
from waksar.measure import worst
from waksar.ngspice import SimulationError, signoff_includes
from waksar.noise import measure as measure_noise

ROOT = Path(__file__).resolve().parent.parent
MISMATCH_SEEDS = range(1, 11)


def main():
    header, netlist = signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # block runs at this corner
    unit_ff = model.unit_capacitance_ff(folder, header)
    _, unit_sigma = model.unit_matching(folder, header)
    array = model.read_array(Path(netlist).read_text())
    noise = measure_noise(folder, header, netlist, ROOT, vdd, temperature)
    values = dict(vref=float(os.environ["SIGNOFF_VREF"]),
                  comparator_noise_v=1e-3 * noise["comparator_node_mv"],
                  input_noise_v=1e-3 * noise["sampling_input_mv"])

    # a tone near 20 kHz at -1 dBFS over seeded capacitor mismatch
    sndr = {}
    for seed in MISMATCH_SEEDS:
        sndr[f"seed {seed}"], tone = model.sine_sndr(array.parameters(unit_ff, seed=seed, unit_sigma=unit_sigma, **values), seed=seed)
    nominal, _ = model.sine_sndr(array.parameters(unit_ff, **values))
    name, value = worst(sndr, larger_is_worse=False)
    print(f"worst SNDR at {name}, tone {tone:.0f} Hz", file=sys.stderr)

    print(f"sndr_db = {value:.3f}")
    print(f"sndr_nominal_db = {nominal:.3f}")
    print(f"unit_ff = {unit_ff:.4f}")
    print(f"unit_sigma_pct = {100 * unit_sigma:.4f}")
    print(f"comparator_node_mv = {noise['comparator_node_mv']:.4f}")
    print(f"sampling_input_mv = {noise['sampling_input_mv']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
