import math

import numpy as np
import pytest

from waksar import noise
from waksar.ngspice import SimulationError


def test_white_noise_through_a_window_average():
    frequency = np.linspace(1.0, 200e9, 2_000_001)
    density = np.full_like(frequency, 1e-8)
    window = 1e-9
    rms = noise.integrate_density(frequency, density, noise.integrator_weight(frequency, window))
    assert rms == pytest.approx(1e-8 * math.sqrt(1 / (2 * window)), rel=0.01)


def test_single_pole_bandwidth():
    frequency = np.logspace(3, 10, 400)
    gain = 7.0 / np.sqrt(1 + (frequency / 50e6) ** 2)
    dc, edge = noise.bandwidth_of(frequency, gain)
    assert dc == pytest.approx(7.0, rel=1e-3)
    assert edge == pytest.approx(50e6, rel=0.01)


def test_settling_factor_at_one_time_constant_and_when_settled():
    assert noise.settling_factor(1.0, 1.0) == pytest.approx(1.47, abs=0.005)
    assert noise.settling_factor(20.0, 1.0) == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(ValueError):
        noise.settling_factor(0.0, 1.0)


def test_noise_must_be_on_rising_frequencies():
    with pytest.raises(ValueError):
        noise.integrate_density([1.0, 3.0, 2.0], [1.0, 1.0, 1.0])


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_columns(tmp_path / "absent.dat")
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(SimulationError):
        noise.read_columns(tmp_path / "empty.dat")
