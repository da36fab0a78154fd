"""Sequencer activity of two convert runs, compared clock edge by clock edge."""

import argparse
import sys
from pathlib import Path

from waksar.vcd import scope_variables

SCOPE = "waksar_sequencer_cosim/sequencer"
FIRST_STEP_VOTES = 16


class CompareError(ValueError):
    pass


def read_edges(vcd, scope=SCOPE):
    """Value of every variable of the scope after each clock edge, as a list of dicts.

    Entry n holds the state after the n-th edge of clk (rising and falling edges alike), so two
    runs whose time steps differ line up by edge count and not by time.
    """
    text = Path(vcd).read_text(errors="replace")
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise CompareError(f"{vcd} has no definitions section")

    names = {code: name for code, (name, _, _) in scope_variables(header, scope).items()}
    clock = [code for code, name in names.items() if name == "clk"]
    if len(clock) != 1:
        raise CompareError(f"{vcd} has no single clk under {scope}")
    clock = clock[0]

    state, edges = {}, []
    for line in body.splitlines():
        line = line.strip()
        if not line or line[0] in "$#":
            continue
        if line[0] in "bB":
            value, _, code = line[1:].partition(" ")
        else:
            value, code = line[0], line[1:]
        if code not in names:
            continue
        if code == clock and state.get(names[code]) != value.lower():
            edges.append(dict(state))
        state[names[code]] = value.lower()
    edges.append(dict(state))
    if len(edges) < 3:
        raise CompareError(f"{vcd} holds no clock edges")
    return edges


def differences(first, second, ignore=("clk", "dec")):
    """(edge, name, first value, second value) for every state that the two runs do not share.

    The comparator output dec is left out: the sequencer takes it only at a strobe, into decision,
    and before the first strobe it is the latch's power-up state, which the solver may settle
    either way.
    """
    found = []
    for edge in range(max(len(first), len(second))):
        one = first[edge] if edge < len(first) else {}
        other = second[edge] if edge < len(second) else {}
        for name in sorted(set(one) | set(other)):
            if name not in ignore and one.get(name) != other.get(name):
                found.append((edge, name, one.get(name), other.get(name)))
    return found


def first_step_zeros(edges):
    """Zero decisions among the first 16 strobed votes of the run."""
    votes = []
    for before, after in zip(edges, edges[1:]):
        if before.get("clk") == "1" and after.get("clk") == "0" and before.get("strobed") == "1":
            votes.append(after.get("decision"))
    if len(votes) < FIRST_STEP_VOTES:
        raise CompareError(f"only {len(votes)} strobed decisions in the run")
    return sum(vote == "0" for vote in votes[:FIRST_STEP_VOTES])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", type=Path, help="sequencer.vcd of the reference run")
    parser.add_argument("others", type=Path, nargs="+", help="sequencer.vcd of each run to compare")
    args = parser.parse_args()

    reference = read_edges(args.reference)
    print(f"{args.reference}: {len(reference)} edges, first search step {first_step_zeros(reference)} of 16 zeros")
    mismatched = 0
    for other in args.others:
        edges = read_edges(other)
        found = differences(reference, edges)
        print(f"{other}: {len(edges)} edges, first search step {first_step_zeros(edges)} of 16 zeros, "
              f"{len(found)} differences")
        for edge, name, one, two in found[:10]:
            print(f"  edge {edge}: {name} {one} against {two}")
        mismatched += bool(found)
    return 1 if mismatched else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CompareError, OSError) as error:
        sys.exit(f"solver_compare: {error}")
