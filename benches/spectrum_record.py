"""Assemble the transistor-level spectrum record and set the model's record beside it.

    python3 benches/spectrum_record.py build/spectrum doc/records/spectrum.json

The first folder holds the runs of `make spectrum`: transistors/ and model/ from signoff, and
transistors_commit.txt and model_commit.txt, the commits that the two ran on.
"""

import json
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from waksar import bench
from waksar.measure import RecordError, coherent_sndr_db, spectrum_dbfs

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/spectrum.toml"
CHUNKS = 4
CONVERSIONS = 64
CYCLES = 1
NOISELESS = "The transistor record is noiseless, because ngspice devices make no noise in a transient."

# The record is taken at seed 1, which must be complete at every corner. signoff runs no fewer
# than two samples, and the other seed's record is kept only where all of its chunks finished.
SEED = 1


def read_results(runs, name):
    """The file `name` of every run folder under `runs`, and the folders that wrote none."""
    folders = sorted(path for path in runs.glob("*") if path.is_dir())
    if not folders:
        raise RecordError(f"{runs}: no runs")
    found = [json.loads((folder / name).read_text()) for folder in folders if (folder / name).is_file()]
    return found, [folder.name for folder in folders if not (folder / name).is_file()]


def transistor_records(folder):
    """Complete records by (corner, seed), the incomplete ones, and the runs without a result."""
    found, failed = read_results(folder / "transistors" / "spec" / "spectrum", "chunk.json")
    chunks = {}
    for chunk in found:
        key = (chunk["corner"], chunk["seed"])
        if chunk["chunk"] in chunks.setdefault(key, {}):
            raise RecordError(f"chunk {chunk['chunk']} of {key} appears twice")
        chunks[key][chunk["chunk"]] = chunk

    records, incomplete = {}, []
    for key, parts in sorted(chunks.items()):
        if sorted(parts) != list(range(CHUNKS)):
            incomplete.append(f"{key[0]}, seed {key[1]}: chunks {sorted(parts)} of 0 to {CHUNKS - 1}")
            continue
        codes = [code for index in range(CHUNKS) for code in parts[index]["codes"]]
        if len(codes) != CONVERSIONS:
            raise RecordError(f"{key[0]}, seed {key[1]}: {len(codes)} codes, expected {CONVERSIONS}")
        records[key] = {"codes": codes,
                        "chunk_cpu_seconds": [parts[index]["cpu_seconds"] for index in range(CHUNKS)]}
    return records, incomplete, failed


def model_records(folder):
    found, failed = read_results(folder / "model" / "spec" / "spectrum_model", "model.json")
    if failed:
        raise RecordError(f"model runs without a result: {', '.join(failed)}")
    return {record["corner"]: record for record in found}


def reading(codes):
    return {"codes": list(codes), "sndr_db": round(coherent_sndr_db(codes, CYCLES), 3),
            "spectrum_dbfs": [round(float(value), 2) for value in spectrum_dbfs(codes)]}


def commit(folder, side):
    path = folder / f"{side}_commit.txt"
    if not path.is_file():
        raise RecordError(f"{path}: no commit was recorded for the {side} runs")
    return path.read_text().strip()


def main(folder, output):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    transistors, incomplete, failed = transistor_records(folder)
    models = model_records(folder)

    missing = [name for name in corners if (name, SEED) not in transistors or name not in models]
    if missing:
        raise RecordError(f"no complete record at seed {SEED}, or no model record, at {', '.join(missing)}; "
                          f"incomplete: {incomplete or 'none'}; runs without a result: {failed or 'none'}")

    newest = max(path.stat().st_mtime for path in folder.glob("*/spec/*/*/*.json"))
    result = {
        "generator": f"benches/spectrum_record.py from the runs of {CONFIG}; regenerate, do not edit",
        "record": {"conversions": CONVERSIONS, "chunks": CHUNKS, "rate_hz": 1e6, "tone_hz": 1e6 * CYCLES / CONVERSIONS,
                   "tone_bin": CYCLES, "level_dbfs": -1.0, "sample_spacing_ns": 250, "window": "rectangular",
                   "spectrum": "bins 1 to 32, power against a full-scale sine", "floor_dbfs": -200.0},
        "noise": NOISELESS,
        "seed": SEED,
        "commit": {"transistors": commit(folder, "transistors"), "model": commit(folder, "model")},
        "date": time.strftime("%Y-%m-%d", time.gmtime(newest)),
        "incomplete": incomplete,
        "runs_without_a_result": failed,
        "corners": {},
    }
    total_cpu = 0.0
    for name, corner in corners.items():
        model = models[name]
        entry = {"corner": {key: value for key, value in corner.items() if key != "name"}, "transistors": {},
                 "model": {**reading(model["codes"]),
                           "noisy": {**reading(model["noisy_codes"]), "seed": model["noise_seed"],
                                     "comparator_node_mv": round(model["comparator_node_mv"], 4),
                                     "sampling_input_mv": round(model["sampling_input_mv"], 4)},
                           "unit_ff": round(model["unit_ff"], 4)}}
        for (corner_name, seed), record in sorted(transistors.items()):
            if corner_name != name:
                continue
            cpu = sum(record["chunk_cpu_seconds"])
            total_cpu += cpu
            entry["transistors"][str(seed)] = {**reading(record["codes"]), "cpu_seconds": round(cpu, 1),
                                               "chunk_cpu_seconds": record["chunk_cpu_seconds"]}
        result["corners"][name] = entry
    result["transistor_cpu_seconds"] = round(total_cpu, 1)
    Path(output).write_text(json.dumps(result, indent=1) + "\n")

    print(NOISELESS)
    print(f"{'corner':10} {'seed':>5} {'transistors':>12} {'model':>8} {'model, noisy':>13} {'codes apart':>12} {'CPU':>8}")
    for name, entry in result["corners"].items():
        model = entry["model"]
        for seed, record in entry["transistors"].items():
            apart = int(np.max(np.abs(np.array(record["codes"]) - np.array(model["codes"]))))
            print(f"{name:10} {seed:>5} {record['sndr_db']:9.2f} dB {model['sndr_db']:5.2f} dB "
                  f"{model['noisy']['sndr_db']:10.2f} dB {apart:12d} {record['cpu_seconds'] / 60:6.1f} min")
    for line in incomplete + [f"no result: {name}" for name in failed]:
        print(f"left out, {line}")
    print(f"transistor CPU time of the complete records, summed over chunks: {total_cpu / 3600:.2f} h; "
          f"record written to {output}")


def command_line():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 benches/spectrum_record.py RUNS OUTPUT")
    main(Path(sys.argv[1]), sys.argv[2])


if __name__ == "__main__":
    bench.run("spectrum_record", command_line, OSError)
