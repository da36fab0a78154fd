"""Power of the synthesised sequencer at one corner, from the activity of a co-simulation."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from waksar.vcd import scope_variables

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "waksar_sequencer.sv"
LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
VCD_SCOPE = "waksar_sequencer_cosim/sequencer"
CLOCK_PERIOD_NS = 31.25

# Liberty nearest to each process corner of the converter, and its supply
LIBERTY = {
    "tt": ("sky130_fd_sc_hd__tt_025C_1v80.lib", 1.80),
    "ss": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", 1.60),
    "ff": ("sky130_fd_sc_hd__ff_100C_1v95.lib", 1.95),
}

# The synthesised netlist has an ideal clock. We add the clock network as this many times
# the clock pins' capacitance switched at the clock rate, which covers the wires and the
# clkbuf_4 tree of the routed block (buffers' internal power included).
CLOCK_TREE_FACTOR = 3.5


class PowerError(RuntimeError):
    pass


def read_activity(vcd, scope=VCD_SCOPE, start_ns=0.0):
    """Transition density (per ns) and duty of every bit dumped in one scope of a VCD.

    Only the time from start_ns on is counted, so a run can leave out its calibration.
    """
    scale_ps = None
    text = vcd.read_text(errors="replace")
    header, _, body = text.partition("$enddefinitions")
    if not body:
        raise PowerError(f"{vcd} has no definitions section")

    units = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6, "ms": 1e9, "s": 1e12}
    timescale = re.search(r"\$timescale\s*(\d+)\s*(fs|ps|ns|us|ms|s)\s*\$end", header)
    if timescale:
        scale_ps = int(timescale.group(1)) * units[timescale.group(2)]
    variables = scope_variables(header, scope)
    if scale_ps is None or not variables:
        raise PowerError(f"{vcd} has no timescale or nothing under {scope}")

    # Per bit: value, time of the last change, time spent high, transitions
    state = {}
    now = first = None
    start = round(start_ns * 1e3 / scale_ps)

    def change(code, value):
        name, width, lsb = variables[code]
        value = value.rjust(width, "0" if value[0] in "01" else value[0])[-width:]
        for index, level in enumerate(reversed(value)):
            bit = name if width == 1 else f"{name}[{lsb + index}]"
            old, since, high, transitions = state.get(bit, ("x", now, 0, 0))
            if now < start:
                state[bit] = (level, start, 0, 0)
                continue
            if old == "1":
                high += now - max(since, start)
            if {old, level} == {"0", "1"}:
                transitions += 1
            state[bit] = (level, now, high, transitions)

    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:])
            first = now if first is None else first
        elif line[0] in "01xzXZ" and line[1:] in variables:
            change(line[1:], line[0].lower())
        elif line[0] in "bB":
            value, _, code = line[1:].partition(" ")
            if code in variables:
                change(code, value.lower())
    first = max(first, start) if first is not None else None
    if now is None or now <= first:
        raise PowerError(f"{vcd} covers no time after {start_ns} ns")

    duration_ns = (now - first) * scale_ps / 1e3
    activity = {}
    for bit, (level, since, high, transitions) in state.items():
        if level == "1":
            high += now - max(since, start)
        activity[bit] = (transitions / duration_ns, high * scale_ps / 1e3 / duration_ns)
    return activity


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^(Error|ERROR)", result.stdout + result.stderr):
        raise PowerError(f"{command[0]} failed ({result.returncode}), see {log}")
    return result.stdout


def synthesise(liberty, work):
    script = work / "synth.ys"
    netlist = work / "sequencer.v"
    script.write_text(f"""read_verilog -sv {SEQUENCER}
synth -top waksar_sequencer -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty} -dont_use *lpflow* -dont_use *probe*
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
write_verilog -noattr -noexpr -nohex -nodec {netlist}
""")
    run(["yosys", "-q", "-s", str(script)], work / "synth.log", work)
    return netlist


def analyse(liberty, netlist, activity, work):
    # OpenSTA's own VCD reader finds ports only, so each register and port net of the
    # synthesised netlist gets the activity of its namesake in the dump instead.
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", "link_design waksar_sequencer",
             f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports clk]",
             "set_load 0.01 [all_outputs]",
             "set annotated 0",
             "proc annotate {net density duty} {",
             "    set pins [get_pins -quiet -of_objects [get_nets -quiet $net] -filter {direction == output}]",
             "    set ports [get_ports -quiet -filter {direction == input} $net]",
             "    if {[llength $pins]} { set_power_activity -pins $pins -density $density -duty $duty }",
             "    if {[llength $ports]} { set_power_activity -input_ports $ports -density $density -duty $duty }",
             "    if {[llength $pins] || [llength $ports]} { incr ::annotated }",
             "}"]
    for bit, (density, duty) in sorted(activity.items()):
        if bit != "clk":
            lines.append(f"annotate {{{bit}}} {density:.6g} {duty:.6g}")
    lines += ['puts "annotated nets $annotated"', "report_power -digits 6", "report_net -digits 6 clk"]
    script = work / "power.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run(["sta", "-no_init", "-exit", str(script)], work / "power.log", work)

    annotated = re.search(r"annotated nets (\d+)", output)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError(f"no net of the netlist has activity in the dump, see {work / 'power.log'}")
    total = re.search(r"(?m)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", output)
    pins = re.search(r"Pin capacitance: [\d.]+-([\d.]+)", output)
    if not total or not pins:
        raise PowerError(f"no power report in {work / 'power.log'}")
    return float(total.group(1)), float(pins.group(1)) * 1e-12


def sequencer_mw(vcd, process, vdd=None, work=None, start_ns=0.0):
    """Logic power in mW, scaled from the Liberty supply to vdd, plus the clock network."""
    vcd = Path(vcd).resolve()
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError(f"{vcd} is missing or empty")
    if process not in LIBERTY:
        raise PowerError(f"no Liberty for process corner {process}")
    name, liberty_vdd = LIBERTY[process]
    liberty = LIBERTY_DIR / name
    vdd = liberty_vdd if vdd is None else vdd

    activity = read_activity(vcd, start_ns=start_ns)
    with tempfile.TemporaryDirectory(dir=Path(work).resolve() if work else None) as folder:
        folder = Path(folder)
        netlist = synthesise(liberty, folder)
        logic_w, clock_pins_f = analyse(liberty, netlist, activity, folder)

    clock_w = CLOCK_TREE_FACTOR * clock_pins_f * vdd ** 2 / (CLOCK_PERIOD_NS * 1e-9)
    return (logic_w * (vdd / liberty_vdd) ** 2 + clock_w) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd", help="VCD written by the co-simulation wrapper (+vcd)")
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--start-ns", type=float, default=0.0, help="leave out activity before this time")
    arguments = parser.parse_args()
    try:
        power = sequencer_mw(arguments.vcd, arguments.process, arguments.vdd, start_ns=arguments.start_ns)
    except (PowerError, OSError) as error:
        print(f"sequencer_power: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"sequencer_mw = {power:.5f}")


if __name__ == "__main__":
    main()
