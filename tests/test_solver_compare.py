import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("solver_compare", ROOT / "records" / "solver_compare.py")
solver_compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(solver_compare)

CASES = ROOT / "tests" / "cases" / "solver"


def edges(name):
    return solver_compare.read_edges(CASES / name)


def test_edges_are_counted_on_both_clock_edges():
    # 20 cycles and a last rise, plus the state before the first edge
    assert len(edges("reference.vcd")) == 43


def test_same_run_has_no_difference():
    assert solver_compare.differences(edges("reference.vcd"), edges("reference.vcd")) == []


def test_comparator_output_before_the_strobes_is_left_out():
    assert solver_compare.differences(edges("reference.vcd"), edges("same_but_dec.vcd")) == []


def test_flipped_vote_is_found_at_its_edge_in_either_order():
    forward = solver_compare.differences(edges("reference.vcd"), edges("one_vote_flipped.vcd"))
    backward = solver_compare.differences(edges("one_vote_flipped.vcd"), edges("reference.vcd"))
    assert forward[0] == (37, "decision", "1", "0")
    assert backward[0] == (37, "decision", "0", "1")
    assert len(forward) == len(backward) == 6


def test_first_step_votes():
    assert solver_compare.first_step_zeros(edges("reference.vcd")) == 0
    assert solver_compare.first_step_zeros(edges("one_vote_flipped.vcd")) == 1


@pytest.mark.parametrize("name", ["no_clock.vcd", "no_definitions.vcd"])
def test_unreadable_dump_fails(name):
    with pytest.raises(solver_compare.CompareError):
        edges(name)


def test_missing_dump_fails():
    with pytest.raises(OSError):
        edges("absent.vcd")
