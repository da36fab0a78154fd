from pathlib import Path

import pytest

from waksar.measure import RecordError, rejected_start, stored_start

CASES = Path(__file__).resolve().parent / "cases" / "start"


def test_kept_code_gives_its_ready_time_and_code():
    assert stored_start(CASES / "kept.txt") == {"ready_us": pytest.approx(4.0642), "trim_code": 32}


@pytest.mark.parametrize("name", ["searched.txt", "other_code.txt"])
def test_code_that_was_not_kept_fails(name):
    with pytest.raises(RecordError, match="threw the stored code 32 away"):
        stored_start(CASES / name)


@pytest.mark.parametrize("name", ["garbled.txt", "short.txt", "absent.txt"])
def test_unreadable_ready_record_fails(name):
    with pytest.raises(RecordError, match="no READY time"):
        stored_start(CASES / name)


def test_rejected_code_gives_the_search_time_and_code():
    assert rejected_start(CASES / "rejected.txt") == {"stored_ready_us": pytest.approx(7.0842),
                                                      "searched_trim_code": 31}


@pytest.mark.parametrize("name", ["unwritten_kept.txt", "unwritten_trim.txt"])
def test_never_written_code_that_stayed_fails(name):
    with pytest.raises(RecordError, match="kept the never-written code"):
        rejected_start(CASES / name)


@pytest.mark.parametrize("name", ["kept.txt", "absent.txt"])
def test_unreadable_rejected_record_fails(name):
    with pytest.raises(RecordError, match="no READY time and trim code"):
        rejected_start(CASES / name)
