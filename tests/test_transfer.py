import numpy as np
import pytest

from waksar import model, transfer
from waksar.measure import LSB_INPUT, RecordError, ideal_code

IDEAL_LEVELS = (np.arange(1, 1024) - 512) * LSB_INPUT


def ideal_parameters():
    bank = np.full((2, 4), 128 * model.UNIT_FF)
    return model.Parameters(bank_p=bank, bank_n=bank.copy())


def model_levels(parameters, bank=0):
    nodes = model.SharedNodes(parameters, bank)

    def code_at(value):
        return model.convert(parameters, [0.9 + value / 2] * 4, [0.9 - value / 2] * 4, bank, nodes=nodes)[0]

    return transfer.transition_levels(code_at, -1.5, 1.5, 1e-4 * LSB_INPUT)


def test_ideal_levels_have_no_dnl_or_inl():
    dnl, inl, missing = transfer.code_linearity(IDEAL_LEVELS)
    assert len(dnl) == 1022 and len(inl) == 1023
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9
    assert missing == 0


def test_widened_code_shows_its_width():
    levels = IDEAL_LEVELS.copy()
    levels[600] += 0.5 * LSB_INPUT
    dnl, inl, missing = transfer.code_linearity(levels)
    assert dnl[599] == pytest.approx(0.5)
    assert dnl[600] == pytest.approx(-0.5)
    assert inl[600] == pytest.approx(0.5)
    assert np.max(np.abs(np.delete(dnl, [599, 600]))) < 1e-9
    assert np.max(np.abs(np.delete(inl, [600]))) < 1e-9
    assert missing == 0


def test_missing_code_is_counted():
    levels = IDEAL_LEVELS.copy()
    levels[599] = levels[600]
    dnl, _, missing = transfer.code_linearity(levels)
    assert missing == 1
    assert dnl[599] == pytest.approx(-1.0)
    assert dnl[598] == pytest.approx(1.0)


def test_end_point_fit_takes_out_gain():
    dnl, inl, _ = transfer.code_linearity(1.3 * IDEAL_LEVELS + 0.01)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


@pytest.mark.parametrize("levels", [IDEAL_LEVELS[:2], np.append(IDEAL_LEVELS[:-1], np.nan),
                                    IDEAL_LEVELS[::-1], np.zeros(1023)])
def test_garbled_levels_fail(levels):
    with pytest.raises(RecordError):
        transfer.code_linearity(levels)


def test_levels_of_an_ideal_code_function():
    levels = transfer.transition_levels(ideal_code, -1.5, 1.5, 1e-4 * LSB_INPUT)
    assert levels == pytest.approx(IDEAL_LEVELS, abs=1e-4 * LSB_INPUT)


def test_levels_outside_the_range_fail():
    with pytest.raises(RecordError):
        transfer.transition_levels(ideal_code, -1.0, 1.5, 1e-4 * LSB_INPUT)


def test_falling_code_fails():
    def dipping(value):
        return 1000 if -0.8 < value < -0.7 else ideal_code(value)

    with pytest.raises(RecordError):
        transfer.transition_levels(dipping, -1.5, 1.5, 1e-4 * LSB_INPUT)


def test_ideal_model_has_no_dnl_on_either_bank():
    for bank in (0, 1):
        dnl, inl, missing = transfer.code_linearity(model_levels(ideal_parameters(), bank))
        assert np.max(np.abs(dnl)) < 1e-3
        assert np.max(np.abs(inl)) < 1e-3
        assert missing == 0


def test_short_msb_misses_its_shortfall_on_each_side_of_mid_code():
    short = ideal_parameters()
    short.dac_p = short.dac_p.copy()
    short.dac_n = short.dac_n.copy()
    short.dac_p[0] -= 8 * model.UNIT_FF
    short.dac_n[0] -= 8 * model.UNIT_FF
    dnl, inl, missing = transfer.code_linearity(model_levels(short))
    assert missing == 16
    assert dnl[503:519] == pytest.approx(np.full(16, -1.0))
    assert np.max(np.abs(inl)) == pytest.approx(8.0, abs=0.01)


def test_boxcar_worst_phase_is_the_four_sample_sinc():
    frequencies = np.array([0.0, 250e3, 500e3, 1e6, 1.5e6, 2e6])
    angle = np.pi * frequencies * 250e-9
    with np.errstate(invalid="ignore"):
        sinc = np.where(angle == 0, 1.0, np.abs(np.sin(4 * angle) / (4 * np.sin(angle))))
    response = transfer.boxcar_worst_phase(model.Parameters(), frequencies)
    assert response == pytest.approx(sinc, abs=1e-9)
    assert response[2] == pytest.approx(0.6533, abs=1e-4)


def test_boxcar_worst_phase_with_mismatch_matches_a_phase_sweep():
    parameters = model.Parameters()
    parameters.bank_p = parameters.bank_p * np.array([[1.0, 1.002, 0.999, 1.001], [1.0, 1.0, 1.0, 1.0]])
    parameters.bank_n = parameters.bank_n * 0.99
    rest = model.boxcar_response(parameters, 0.0, 0.0, 0.0)
    assert abs(rest) > 1e-4
    dc = abs(model.boxcar_response(parameters, 0.0, 0.2, np.pi / 2) - rest)
    swept = max(abs(model.boxcar_response(parameters, 1e6, 0.2, phase) - rest)
                for phase in np.linspace(0, np.pi, 721)) / dc
    response = transfer.boxcar_worst_phase(parameters, [1e6])[0]
    assert response == pytest.approx(swept, rel=1e-4)
    assert 1e-5 < response < 1e-2
