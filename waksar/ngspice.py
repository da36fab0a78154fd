"""Running ngspice decks from command benches and reading what they print."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(?i)^\s*error|doanalyses|simulation interrupted|timestep too small|no such vector|mismatched xspice")


class SimulationError(RuntimeError):
    pass


def signoff_includes():
    """Header and cell netlist that signoff hands a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this bench through signoff") from None


def mismatch_header(header, folder, seed):
    """A copy of the corner's header with the kit's device mismatch on, drawn from `seed`."""
    text = Path(header).read_text()
    switched, switches = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$", ".param MC_MM_SWITCH=1", text)
    seeded, seeds = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$", f".option seed={int(seed)}", switched)
    if switches != 1 or seeds != 1:
        raise SimulationError(f"{header}: no single mismatch switch and seed line to set")
    copy = Path(folder) / f"header_seed{int(seed)}.spice"
    copy.write_text(seeded)
    return copy


def inline_project(text: str, root: Path, folder: Path | None = None) -> str:
    """Inline every `.include $ROOT/...` of a deck, with $ROOT set, as signoff does for decks.

    ngspice lowers the case of a model's parameter strings, so a d_cosim image under a folder
    with capitals in its name is not found. With the folder that the deck runs in, $ROOT is
    written relative to it, which leaves only the project's own lower-case names in the path.
    """
    where = os.path.relpath(root, folder) if folder is not None else str(root)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            included = Path(root) / words[1][len("$ROOT/"):]
            lines.append(inline_project(included.read_text(), root, folder))
        else:
            lines.append(line.replace("$ROOT", where))
    return "\n".join(lines)


def run(deck: Path, timeout: float = 3600) -> dict:
    """Run one deck in batch mode and return the figures it printed as name = value."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        raise SimulationError(f"{deck}: no result after {timeout} s") from expired
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed ({result.returncode}), see {log}: {bad[:3]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
