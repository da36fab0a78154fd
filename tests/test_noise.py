import math
from pathlib import Path

import numpy as np
import pytest

from waksar import noise
from waksar.ngspice import SimulationError

SPECTRA = Path(__file__).resolve().parent / "cases" / "noise"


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


def test_spectrum_is_read_and_integrated():
    spectrum = noise.read_columns(SPECTRA / "white.dat")
    assert spectrum.shape == (5, 2)
    assert noise.integrate_density(spectrum[:, 0], spectrum[:, 1]) == pytest.approx(1e-8 * math.sqrt(1e6), rel=1e-9)


def test_missing_spectrum_fails():
    with pytest.raises(SimulationError):
        noise.read_columns(SPECTRA / "absent.dat")


def test_empty_spectrum_fails():
    with pytest.raises(SimulationError):
        noise.read_columns(SPECTRA / "empty.dat")


def test_truncated_spectrum_fails():
    with pytest.raises((SimulationError, ValueError)):
        noise.read_columns(SPECTRA / "white_truncated.dat")
