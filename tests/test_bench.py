import numpy as np
import pytest

from waksar import bench
from waksar.measure import RecordError
from waksar.ngspice import SimulationError


def test_counts_print_as_they_are_and_values_to_their_decimals():
    assert bench.figure_line("codes", 16) == "codes = 16"
    assert bench.figure_line("missing", np.int64(3)) == "missing = 3"
    assert bench.figure_line("sndr_db", 59.16342, 3) == "sndr_db = 59.163"
    assert bench.figure_line("offset_lsb", -0.25) == "offset_lsb = -0.2500"


def test_truth_value_is_no_figure():
    with pytest.raises(ValueError):
        bench.figure_line("passed", True)


def test_figures_print_in_order(capsys):
    bench.print_figures({"b": 2.0, "a": 1}, digits=1)
    assert capsys.readouterr().out == "b = 2.0\na = 1\n"


@pytest.mark.parametrize("failure", [SimulationError("no run"), RecordError("short record"), KeyError("VDD"),
                                     ValueError("bad value")])
def test_expected_failure_exits_with_the_bench_name(failure, capsys):
    def main():
        raise failure

    with pytest.raises(SystemExit) as stop:
        bench.run("spectrum", main)
    assert str(stop.value).startswith("spectrum: ")


def test_extra_failures_are_caught_and_others_are_not():
    class FlowError(RuntimeError):
        pass

    def flow():
        raise FlowError("no report")

    with pytest.raises(SystemExit):
        bench.run("flow", flow, FlowError)
    with pytest.raises(FlowError):
        bench.run("flow", flow)
