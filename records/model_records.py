"""Model records at one corner: calibration, full-code linearity, SNDR against input frequency and the boxcar response."""

import json
import os
import resource
import subprocess
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from waksar import bench, model, transfer
from waksar.measure import LSB_INPUT, LSB_NODE, RecordError, worst
from waksar.ngspice import signoff_includes
from waksar.noise import measure as measure_noise

ROOT = Path(__file__).resolve().parent.parent
RESULTS = "model_records.json"
MISMATCH_SEEDS = range(1, 21)
CALIBRATION_TRIALS = 500
HISTOGRAM_LSB = np.linspace(-1.0, 1.0, 41)

# transition search, differential input in V
SEARCH_RANGE = 1.5
TOLERANCE_LSB = 1e-4

# The top tone stays 19 bins below Nyquist. Bank alternation puts an image of the tone at
# 500 kHz minus its frequency, and closer in that image would fall among the DC bins that the
# SNDR reading drops, or the offset spur at Nyquist among the tone's own bins.
TONES_HZ = [10e3, 20e3, 50e3, 100e3, 200e3, 300e3, 400e3, 495e3]
LEVEL_DBFS = -1.0

BOXCAR_HZ = np.linspace(0.0, 4e6, 401)
NOTCHES_HZ = [1e6, 2e6, 3e6]
FLOOR = 1e-12


def decibels(ratio):
    return 20 * np.log10(np.maximum(ratio, FLOOR))


def rounded(values, digits=5):
    return [round(float(value), digits) for value in values]


def run_identity():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    try:
        commit = git("rev-parse", "HEAD").strip()
        modified = bool(git("status", "--porcelain", "--untracked-files=no").strip())
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"no commit to name the run by: {error}") from None
    return dict(commit=commit, modified=modified, date=datetime.now(timezone.utc).isoformat(timespec="seconds"))


@dataclass
class Corner:
    nominal: model.Parameters
    drawn: list
    common_mode: float
    calibration: model.Calibration


def calibration(corner, figures):
    """Offset before calibration and after noisy start-up searches, on each seed's comparator."""
    result = corner.calibration
    before, after = result.before(), result.after()
    figures["offset_before_worst_lsb"] = float(np.max(np.abs(before)))
    figures["offset_before_sigma_lsb"] = float(np.std(before, ddof=1))
    figures["offset_after_mean_lsb"] = float(after.mean())
    figures["offset_after_sigma_lsb"] = float(after.std())
    figures["offset_after_worst_lsb"] = float(np.max(np.abs(after)))
    counts, _ = np.histogram(np.clip(after, HISTOGRAM_LSB[0], HISTOGRAM_LSB[-1]), HISTOGRAM_LSB)
    seeds = [dict(seed=seed, offset_lsb=round(trim.offset_v / LSB_NODE, 4), step_mv=round(1e3 * trim.step_v, 4),
                  half_mv=round(1e3 * trim.half_v, 4), code=result.codes[seed],
                  after_mean_lsb=round(float(result.residuals[seed].mean()), 4),
                  after_sigma_lsb=round(float(result.residuals[seed].std()), 4))
             for seed, trim in result.trims.items()]
    return dict(trials=CALIBRATION_TRIALS, seeds=seeds, histogram_edges_lsb=rounded(HISTOGRAM_LSB, 3),
                histogram_counts=[int(count) for count in counts])


def linearity(corner, figures):
    """Every code transition of both banks, noiseless, then DNL, INL and missing codes."""
    common_mode = corner.common_mode

    def bank_linearity(parameters, bank):
        nodes = model.SharedNodes(parameters, bank)

        def code_at(value):
            positive, negative = [common_mode + value / 2] * 4, [common_mode - value / 2] * 4
            return model.convert(parameters, positive, negative, bank, nodes=nodes)[0]

        levels = transfer.transition_levels(code_at, -SEARCH_RANGE, SEARCH_RANGE, TOLERANCE_LSB * LSB_INPUT)
        return transfer.code_linearity(levels)

    def summary(dnl, inl, missing):
        return dict(dnl_lsb=float(np.max(np.abs(dnl))), inl_lsb=float(np.max(np.abs(inl))), missing_codes=missing)

    curves, table = {}, []
    for seed, parameters in [("nominal", corner.nominal)] + corner.drawn:
        row = dict(seed=seed)
        for bank, name in enumerate("ab"):
            curves[(seed, name)] = bank_linearity(parameters, bank)
            row[f"bank_{name}"] = summary(*curves[(seed, name)])
        table.append(row)

    def per_draw(key):
        return [max(row["bank_a"][key], row["bank_b"][key]) for row in table[1:]]

    for stem, unit in (("dnl", "_lsb"), ("inl", "_lsb"), ("missing_codes", "")):
        key = stem + unit
        figures[f"{stem}_nominal{unit}"] = max(table[0]["bank_a"][key], table[0]["bank_b"][key])
        figures[f"{stem}_worst{unit}"] = max(per_draw(key))
        figures[f"{stem}_median{unit}"] = float(np.median(per_draw(key)))

    # curves of the draws with the largest DNL and the largest INL
    result = dict(draws=table)
    for index, kind in ((0, "dnl"), (1, "inl")):
        spread = {(seed, name): float(np.max(np.abs(curve[index]))) for (seed, name), curve in curves.items()
                  if seed != "nominal"}
        (seed, name), _ = worst(spread)
        result[f"worst_{kind}"] = dict(seed=seed, bank=name, lsb=rounded(curves[(seed, name)][index], 4))
    return result


def sndr(corner, figures):
    """Coherent tones at -1 dBFS with comparator and sampling noise, boxcar in front."""
    nominal, drawn = corner.nominal, corner.drawn
    tones, gains, nominal_db, worst_db, median_db = [], [], [], [], []
    for request in TONES_HZ:
        value, tone = model.sine_sndr(nominal, request, LEVEL_DBFS, seed=1)
        spread = [model.sine_sndr(parameters, request, LEVEL_DBFS, seed=seed)[0] for seed, parameters in drawn]
        gain = np.mean([transfer.boxcar_worst_phase(nominal, [tone], bank=bank)[0] for bank in (0, 1)])
        tones.append(tone)
        gains.append(float(decibels(gain)))
        nominal_db.append(value)
        worst_db.append(min(spread))
        median_db.append(float(np.median(spread)))
        label = f"sndr_{request / 1e3:.0f}khz"
        figures[f"{label}_nominal_db"] = value
        figures[f"{label}_worst_db"] = min(spread)
        figures[f"{label}_median_db"] = median_db[-1]
    return dict(level_dbfs=LEVEL_DBFS, tone_hz=rounded(tones, 2), boxcar_gain_db=rounded(gains, 3),
                nominal_db=rounded(nominal_db, 3), worst_db=rounded(worst_db, 3), median_db=rounded(median_db, 3))


def boxcar(corner, figures):
    """Worst-phase response relative to DC, each bank, nominal array and every draw."""
    frequencies = np.concatenate([BOXCAR_HZ, NOTCHES_HZ])

    def worse_bank(parameters):
        return np.maximum(*[transfer.boxcar_worst_phase(parameters, frequencies, bank=bank,
                                                        common_mode=corner.common_mode) for bank in (0, 1)])

    reference = worse_bank(corner.nominal)
    spread = np.array([worse_bank(parameters) for _, parameters in corner.drawn])
    shallowest, middle = spread.max(axis=0), np.median(spread, axis=0)

    count = len(BOXCAR_HZ)
    for index, notch in enumerate(NOTCHES_HZ):
        label = f"notch_{notch / 1e6:.0f}mhz"
        figures[f"{label}_nominal_db"] = float(decibels(reference[count + index]))
        figures[f"{label}_worst_db"] = float(decibels(shallowest[count + index]))
        figures[f"{label}_median_db"] = float(decibels(middle[count + index]))
    return dict(frequency_hz=rounded(BOXCAR_HZ, 0), nominal_db=rounded(decibels(reference[:count]), 3),
                worst_db=rounded(decibels(shallowest[:count]), 3), median_db=rounded(decibels(middle[:count]), 3))


SECTIONS = [("calibration", calibration), ("linearity", linearity), ("sndr", sndr), ("boxcar", boxcar)]


def main():
    started, identity = time.perf_counter(), run_identity()
    header, netlist = signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    common_mode = float(os.environ["SIGNOFF_VICM"])

    # block runs at this corner
    unit_ff = model.unit_capacitance_ff(folder, header)
    _, unit_sigma = model.unit_matching(folder, header)
    array = model.read_array(Path(netlist).read_text())
    noise = measure_noise(folder, header, netlist, ROOT, vdd, temperature)
    values = dict(vref=float(os.environ["SIGNOFF_VREF"]),
                  comparator_noise_v=1e-3 * noise["comparator_node_mv"],
                  input_noise_v=1e-3 * noise["sampling_input_mv"])
    searched = model.calibration_statistics(folder, header, netlist, ROOT, MISMATCH_SEEDS, CALIBRATION_TRIALS,
                                            values["comparator_noise_v"], values["input_noise_v"] / 2)
    drawn = [(seed, array.parameters(unit_ff, seed=seed, unit_sigma=unit_sigma,
                                     comparator_offset_v=searched.calibrated_offset_v(seed), **values))
             for seed in MISMATCH_SEEDS]
    corner = Corner(array.parameters(unit_ff, **values), drawn, common_mode, searched)
    figures = dict(unit_ff=unit_ff, unit_sigma_pct=100 * unit_sigma,
                   comparator_node_mv=noise["comparator_node_mv"], sampling_input_mv=noise["sampling_input_mv"])

    # records
    results = dict(corner=os.environ["SIGNOFF_CORNER"], **identity,
                   mismatch_seeds=list(MISMATCH_SEEDS), parameters=dict(figures))
    for name, record in SECTIONS:
        results[name] = record(corner, figures)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["wall_s"] = round(time.perf_counter() - started, 1)
    results["cpu_s"] = round(time.process_time() + children.ru_utime + children.ru_stime, 1)
    results["figures"] = {name: value if isinstance(value, int) else round(float(value), 4)
                          for name, value in figures.items()}
    (folder / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run("model_records", main)
