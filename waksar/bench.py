"""Figures and failures of the bench scripts, printed and raised the one way signoff reads them."""

import sys

import numpy as np

from .measure import RecordError
from .ngspice import SimulationError

FAILURES = (SimulationError, RecordError, KeyError, ValueError)


def figure_line(name, value, digits=4):
    """`name = value`, a count as it is and anything else to `digits` decimals."""
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"figure {name} is a truth value, not a number")
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    return f"{name} = {value:.{digits}f}"


def print_figures(figures, digits=4):
    for name, value in figures.items():
        print(figure_line(name, value, digits))


def run(name, main, *failures):
    """Run a bench's main. A failure it can meet ends the script with its name and exit code 1."""
    try:
        main()
    except FAILURES + failures as error:
        sys.exit(f"{name}: {error}")
