"""Sequencer logic bench: the self-checking testbench and the reset test in Icarus."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from waksar import bench

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "waksar_sequencer.sv"
BENCHES = {
    "sequencer_tb": ("failures", ROOT / "tests" / "logic" / "sequencer_tb.sv"),
    "reset_tb": ("unknown_outputs", ROOT / "tests" / "logic" / "reset_tb.sv"),
}


class BenchError(RuntimeError):
    pass


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed ({result.returncode}), see {log}")
    return result.stdout


def figure(name, testbench, work):
    source = BENCHES[testbench][1]
    image = work / f"{testbench}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(source), str(SEQUENCER)],
        work / f"{testbench}.build.log")
    output = run(["vvp", "-n", str(image)], work / f"{testbench}.log")

    # The testbench prints its count last, just before $finish
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1 or "$finish called" not in output:
        raise BenchError(f"{testbench} ended without its count, see {work / (testbench + '.log')}")
    return int(found[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    bench.print_figures({name: figure(name, testbench, work) for testbench, (name, _) in BENCHES.items()})


if __name__ == "__main__":
    bench.run("logic", main, BenchError, OSError)
