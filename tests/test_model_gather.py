import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_gather", ROOT / "records" / "model_gather.py")
model_gather = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_gather)

CORNERS = ["tt", "slow_cold", "fast_hot"]
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def write_runs(folder, **changes):
    for name in CORNERS:
        run = dict(corner=name, commit=COMMIT, modified=False, date=f"2000-01-01T00:00:0{CORNERS.index(name)}",
                   figures=dict(dnl_worst_lsb=0.2), boxcar=dict(worst_db=[-1.5, -60.25]))
        run.update(changes.get(name, {}))
        path = folder / "spec" / "model_records" / name / "model_records.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(run))


def test_corners_are_those_of_the_records_configuration():
    assert model_gather.corners() == CORNERS


def test_three_runs_of_one_commit_are_gathered(tmp_path):
    write_runs(tmp_path)
    results = model_gather.gather(tmp_path, CORNERS)
    assert results["commit"] == COMMIT
    assert results["first_run"].endswith(":00") and results["last_run"].endswith(":02")
    assert list(results["corners"]) == CORNERS
    assert results["corners"]["slow_cold"]["figures"]["dnl_worst_lsb"] == 0.2
    assert "commit" not in results["corners"]["tt"]


def test_number_lists_stay_on_one_line():
    text = model_gather.dumps(dict(curve=[1.5, -2.0, 3e-05], name="tt"))
    assert '"curve": [1.5, -2.0, 3e-05]' in text
    assert json.loads(text)["curve"] == [1.5, -2.0, 3e-05]


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "spec" / "model_records" / "fast_hot" / "model_records.json").unlink()
    with pytest.raises(model_gather.GatherError):
        model_gather.gather(tmp_path, CORNERS)


@pytest.mark.parametrize("changes", [dict(tt=dict(modified=True)), dict(fast_hot=dict(commit="f" * 40)),
                                     dict(slow_cold=dict(corner="tt"))])
def test_runs_that_cannot_be_named_by_one_commit_fail(tmp_path, changes):
    write_runs(tmp_path, **changes)
    with pytest.raises(model_gather.GatherError):
        model_gather.gather(tmp_path, CORNERS)


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "spec" / "model_records" / "tt" / "model_records.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(model_gather.GatherError):
        model_gather.gather(tmp_path, CORNERS)
