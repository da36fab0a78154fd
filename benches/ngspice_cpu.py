"""Write the CPU seconds of the ngspice process that runs this script from its shell command."""

import os
import sys
from pathlib import Path


def ancestor(name):
    """Fields of /proc/PID/stat after the command, for the nearest parent process called `name`."""
    pid = os.getppid()
    while pid > 1:
        stat = Path(f"/proc/{pid}/stat").read_text()
        command = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if command == name:
            return fields
        pid = int(fields[1])
    sys.exit(f"ngspice_cpu: no {name} process above this one")


def main():
    fields = ancestor("ngspice")
    # utime, stime, cutime, cstime: fields 14 to 17 of stat
    ticks = sum(int(value) for value in fields[11:15])
    Path(sys.argv[1]).write_text(f"{ticks / os.sysconf('SC_CLK_TCK'):.2f}\n")


if __name__ == "__main__":
    main()
