"""Sequencer through the stock OpenROAD flow: routing violations and slack at the slow and fast corners."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from waksar import bench

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
RUN = Path("sky130hd") / "waksar_sequencer" / "base"


class FlowError(RuntimeError):
    pass


def metric(path, key):
    try:
        return float(json.loads(path.read_text())[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no {key} in {path}: {error}") from None


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")

    # Start from nothing, so that no result of an earlier run is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    with log.open("w") as output:
        result = subprocess.run(["make", "-f", str(Path(flow_home) / "Makefile"),
                                 f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2"],
                                cwd=WORK, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped ({result.returncode}), see {log}")

    # The final report holds the worst slack over every corner the flow defines
    finish = WORK / "reports" / RUN / "6_finish.rpt"
    text = finish.read_text() if finish.is_file() else ""
    if "Corner: slow" not in text or "Corner: fast" not in text:
        raise FlowError(f"{finish} does not cover both corners")
    report = WORK / "logs" / RUN / "6_report.json"
    route = WORK / "logs" / RUN / "5_2_route.json"
    setup = metric(report, "finish__timing__setup__ws")
    hold = metric(report, "finish__timing__hold__ws")
    violations = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    print(f"flow: {antenna:g} nets with antenna violations after routing", file=sys.stderr)

    if violations != int(violations):
        raise FlowError(f"{route}: a violation count of {violations}")
    bench.print_figures({"setup_slack_ns": setup, "hold_slack_ns": hold, "drc_violations": int(violations)})


if __name__ == "__main__":
    bench.run("flow", main, FlowError, OSError)
