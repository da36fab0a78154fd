import numpy as np
import pytest

from waksar import model
from waksar.measure import LSB_NODE

STEP = 0.3e-3


@pytest.mark.parametrize("offset_steps, code", [(3.3, 35), (3.7, 35), (-10.2, 21), (-10.8, 21), (0.2, 32), (-0.2, 31), (31.4, 63),
                                                (-31.4, 0)])
def test_noiseless_search_rounds_the_offset(offset_steps, code):
    trim = model.Trim(offset_steps * STEP, STEP, STEP / 2)
    assert model.calibrate(trim) == code
    assert abs(trim.flip(code)) <= STEP / 2 + 1e-12


def test_search_without_the_half_step_truncates():
    trim = model.Trim(3.7 * STEP, STEP, 0.0)
    assert model.calibrate(trim) == 35
    trim = model.Trim(3.3 * STEP, STEP, 0.0)
    assert model.calibrate(trim) == 34


def test_residual_is_in_input_lsb():
    trim = model.Trim(3.3 * STEP, STEP, STEP / 2)
    assert model.residual_offset_lsb(trim, 35) == pytest.approx(-0.2 * STEP / LSB_NODE)


def test_majority_rides_out_comparator_noise_near_a_step():
    trim = model.Trim(3.02 * STEP, STEP, STEP / 2)
    quiet = model.calibration_trials(trim, 0.0, 0.0, 50, seed=3)
    noisy = model.calibration_trials(trim, 0.2 * STEP, 0.0, 400, seed=3)
    assert np.all(quiet == quiet[0])
    assert np.max(np.abs(noisy)) < 1.5 * STEP / LSB_NODE
    assert np.std(noisy) > 0


def test_held_noise_moves_the_whole_search():
    trim = model.Trim(0.0, STEP, STEP / 2)
    held = model.calibration_trials(trim, 0.0, 3 * STEP, 400, seed=5)
    assert np.std(held) * LSB_NODE == pytest.approx(3 * STEP, rel=0.15)
