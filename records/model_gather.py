"""Collect the model records of every corner into the one results file that the datasheet plots read.

    python3 records/model_gather.py build/records doc/records/model_records.json
"""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "records" / "records.toml"
BENCH = "model_records"
RESULTS = "model_records.json"


class GatherError(RuntimeError):
    pass


def dumps(results):
    """JSON with every list of numbers on one line, so that a curve is one line of the file."""
    text = json.dumps(results, indent=1)
    return re.sub(r"\[\s+([-+\d.eE,\s]+?)\s+\]", lambda match: "[" + re.sub(r"\s+", " ", match.group(1)) + "]", text)


def corners(config=CONFIG):
    names = [corner["name"] for corner in tomllib.loads(Path(config).read_text()).get("corner", [])]
    if not names:
        raise GatherError(f"{config}: no corners")
    return names


def gather(folder, names):
    runs = {}
    for name in names:
        path = Path(folder) / "spec" / BENCH / name / RESULTS
        if not path.is_file():
            raise GatherError(f"{path}: no records for corner {name}")
        try:
            run = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise GatherError(f"{path}: {error}") from None
        if run.get("corner") != name or "commit" not in run:
            raise GatherError(f"{path}: not a run of corner {name}")
        # results are only committed from a run of a committed tree
        if run.get("modified", True):
            raise GatherError(f"{path}: made from a tree with uncommitted changes")
        runs[name] = run

    commits = {run["commit"] for run in runs.values()}
    if len(commits) != 1:
        raise GatherError(f"corners ran from different commits: {', '.join(sorted(commits))}")
    dates = sorted(run["date"] for run in runs.values())
    return dict(
        generated=f"written by records/model_gather.py from the {BENCH} bench of records/records.toml (make records); "
                  "do not edit",
        commit=commits.pop(), first_run=dates[0], last_run=dates[-1],
        corners={name: {key: value for key, value in run.items() if key not in ("commit", "modified", "corner")}
                 for name, run in runs.items()})


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        results = gather(sys.argv[1], corners())
    except (GatherError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"model_gather: {error}")
    output = Path(sys.argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(dumps(results) + "\n")
    for name, run in results["corners"].items():
        figures = run["figures"]
        print(f"{name}: DNL {figures['dnl_worst_lsb']} LSB, INL {figures['inl_worst_lsb']} LSB, "
              f"missing {figures['missing_codes_worst']}, SNDR at 20 kHz {figures['sndr_20khz_worst_db']} dB, "
              f"1 MHz notch {figures['notch_1mhz_worst_db']} dB, offset after calibration "
              f"{figures['offset_after_mean_lsb']} +- {figures['offset_after_sigma_lsb']} LSB, "
              f"worst {figures['offset_after_worst_lsb']} LSB")


if __name__ == "__main__":
    main()
