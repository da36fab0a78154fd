from pathlib import Path

import numpy as np
import pytest

from waksar import measure
from waksar.measure import LSB_INPUT, LSB_NODE, RecordError

CASES = Path(__file__).resolve().parent / "cases"
RECORDS = CASES / "measure"


def test_ideal_ramp_has_zero_dnl():
    ramp = np.linspace(-1.2, 1.2, 1024 * 64, endpoint=False) + LSB_INPUT / 128
    dnl = measure.ramp_dnl(measure.ideal_code(ramp))
    assert np.max(np.abs(dnl)) < 1e-9


def test_ramp_with_a_wide_code_shows_it():
    codes = measure.ideal_code(np.linspace(-1.2, 1.2, 1024 * 64, endpoint=False) + LSB_INPUT / 128)
    codes[codes == 301] = 300
    dnl = measure.ramp_dnl(codes)
    assert dnl[300 - 1] == pytest.approx(1.0, abs=0.01)
    assert dnl[301 - 1] == pytest.approx(-1.0, abs=0.01)


def synthetic_sine(sndr_db, count=4096, cycles=67):
    rng = np.random.default_rng(7)
    amplitude = 1.0
    noise_rms = amplitude / np.sqrt(2) / 10 ** (sndr_db / 20)
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return amplitude * np.sin(phase) + rng.normal(0, noise_rms, count), cycles / count


@pytest.mark.parametrize("target", [40.0, 56.0, 70.0])
def test_sine_of_known_sndr(target):
    samples, frequency = synthetic_sine(target)
    assert measure.sndr_db(samples, 1.0, frequency) == pytest.approx(target, abs=0.5)


def test_sine_scaled_by_two_is_not_read_as_the_same_sndr():
    samples, frequency = synthetic_sine(56.0)
    noise = samples - np.sin(2 * np.pi * frequency * np.arange(len(samples)))
    louder_noise = np.sin(2 * np.pi * frequency * np.arange(len(samples))) + 2 * noise
    assert measure.sndr_db(louder_noise, 1.0, frequency) == pytest.approx(56.0 - 6.02, abs=0.5)
    assert abs(measure.sndr_db(louder_noise, 1.0, frequency) - 56.0) > 5



def coherent_sine(sndr_db, count=64, cycles=1, noise_scale=1.0):
    """A sine in bin `cycles` plus noise with no DC and nothing in that bin, at exactly `sndr_db`."""
    rng = np.random.default_rng(11)
    tone = 500 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)
    spectrum = np.fft.fft(rng.normal(0, 1, count))
    spectrum[[0, cycles, count - cycles]] = 0
    noise = np.real(np.fft.ifft(spectrum))
    noise *= np.sqrt(np.mean(tone ** 2) / np.mean(noise ** 2)) / 10 ** (sndr_db / 20)
    return tone + noise_scale * noise + 511.5


@pytest.mark.parametrize("count, cycles, target", [(64, 1, 58.0), (64, 3, 45.0), (4096, 67, 70.0)])
def test_coherent_sine_of_known_sndr(count, cycles, target):
    samples = coherent_sine(target, count, cycles)
    assert measure.coherent_sndr_db(samples, cycles) == pytest.approx(target, abs=1e-6)


def test_coherent_sine_with_twice_the_noise_reads_6_db_lower():
    samples = coherent_sine(58.0, noise_scale=2.0)
    assert measure.coherent_sndr_db(samples, 1) == pytest.approx(58.0 - 20 * np.log10(2), abs=1e-6)


def test_coherent_reading_fails_on_a_short_record_or_a_tone_out_of_band():
    with pytest.raises(RecordError):
        measure.coherent_sndr_db(coherent_sine(58.0, count=16), 1)
    with pytest.raises(RecordError):
        measure.coherent_sndr_db(coherent_sine(58.0), 32)


def test_spectrum_of_a_full_scale_tone_reads_0_dbfs_in_its_bin():
    samples = 512 * np.sin(2 * np.pi * 3 * np.arange(64) / 64) + 512
    spectrum = measure.spectrum_dbfs(samples)
    assert len(spectrum) == 32
    assert spectrum[2] == pytest.approx(0.0, abs=1e-9)
    assert max(np.delete(spectrum, 2)) < -200 + 1e-9


@pytest.mark.parametrize("larger_is_worse, expected", [(True, ("slow_cold", 3.0)), (False, ("tt", 1.0))])
def test_worst_pick_does_not_depend_on_order(larger_is_worse, expected):
    forward = {"tt": 1.0, "slow_cold": 3.0, "fast_hot": 2.0}
    backward = dict(reversed(list(forward.items())))
    assert measure.worst(forward, larger_is_worse) == expected
    assert measure.worst(backward, larger_is_worse) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError):
        measure.worst({})


def test_record_reads_back():
    table = measure.read_table(RECORDS / "two_vectors.txt", ["a", "b"])
    assert table["a"].tolist() == [0.1, 0.2]
    assert table["b"].tolist() == [1.8, 0.0]


def test_missing_record_fails():
    with pytest.raises(RecordError):
        measure.read_table(RECORDS / "absent.txt", ["a"])


def test_truncated_record_fails():
    with pytest.raises(RecordError):
        measure.read_table(RECORDS / "two_vectors_truncated.txt", ["a", "b"])


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        measure.read_table(RECORDS / "garbled.txt", ["a"])


def test_codes_are_read_msb_first_while_valid():
    time = np.arange(6.0)
    table = {"time": time, "valid": np.array([0, 1.8, 1.8, 0, 1.8, 0]),
             "b1": np.array([0, 1.8, 1.8, 0, 0, 0]), "b0": np.array([0, 0, 0, 0, 1.8, 0])}
    codes = measure.codes_at_strobes(table, ["b1", "b0"], "valid", 0.9)
    assert [code for _, code in codes] == [2, 1]


@pytest.mark.parametrize("code, residue, expected", [
    (512, -0.75 * LSB_NODE, 512.25),
    (513, 0.25 * LSB_NODE, 513.25),
    (511, 0.60 * LSB_NODE, 511.60),
    (510, -0.10 * LSB_NODE, 510.90),
])
def test_residue_reading_of_a_known_transfer(code, residue, expected):
    assert measure.code_with_residue(code, residue) == pytest.approx(expected)


def test_residue_reading_matches_the_input():
    for voltage in np.linspace(-1.0, 1.0, 41) + 0.123 * LSB_INPUT:
        node, code = voltage / 2, 0
        for weight in [256, 128, 64, 32, 16, 8, 4, 2, 1, 0]:
            decision = node > 0
            code = 2 * code + int(decision)
            node -= weight * LSB_NODE if decision else -weight * LSB_NODE
        assert code == measure.ideal_code(voltage)
        assert measure.code_with_residue(code, node) == pytest.approx(voltage / LSB_INPUT + 512, abs=1e-6)


def test_endpoint_inl_of_a_bowed_transfer():
    inputs = np.linspace(-1.08, 1.08, 9)
    codes = inputs / LSB_INPUT + 512 + 1.5 * (1 - (inputs / 1.08) ** 2)
    assert measure.endpoint_inl(inputs, codes) == pytest.approx(1.5, rel=1e-6)
    assert measure.endpoint_inl(inputs[::-1], codes[::-1]) == pytest.approx(1.5, rel=1e-6)


def test_endpoint_inl_ignores_gain_and_offset():
    inputs = np.linspace(-1.08, 1.08, 9)
    assert measure.endpoint_inl(inputs, 0.97 * inputs / LSB_INPUT + 520) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("transition, expected", [(0.5, 0.75), (-0.5, 0.75), (0.9, float("inf")), (-0.9, float("inf"))])
def test_offset_bracket_on_both_sides_of_zero(transition, expected):
    levels = [-0.75, 0.75]
    conversions = [(level, 512 if level > transition else 511) for level in levels]
    assert measure.offset_bound(conversions) == expected
    assert measure.offset_bound(conversions[::-1]) == expected


def test_offset_bracket_with_four_levels_is_tighter():
    conversions = [(level, 512 if level > 0.1 else 511) for level in (-0.75, -0.25, 0.25, 0.75)]
    assert measure.offset_bound(conversions) == 0.25


def test_offset_bracket_of_each_bank_in_either_order():
    conversions = [("b", -0.75, 511), ("a", -0.75, 512), ("b", 0.75, 512), ("a", 0.75, 512)]
    expected = {"a": float("inf"), "b": 0.75}
    assert measure.bank_offset_bounds(conversions) == expected
    assert measure.bank_offset_bounds(conversions[::-1]) == expected
    with pytest.raises(RecordError):
        measure.bank_offset_bounds([])


def test_offset_figures_take_the_worse_bank_and_fail_without_a_bracket():
    conversions = [("b", -0.75, 511), ("a", -0.25, 511), ("b", 0.75, 512), ("a", 0.25, 512)]
    expected = {"offset_bank_a_lsb": 0.25, "offset_bank_b_lsb": 0.75, "offset_lsb": 0.75}
    assert measure.offset_figures(conversions) == expected
    assert measure.offset_figures(conversions[::-1]) == expected
    with pytest.raises(RecordError):
        measure.offset_figures([("b", -0.75, 512), ("b", 0.75, 512), ("a", -0.75, 511), ("a", 0.75, 512)])


def test_project_includes_are_inlined_with_the_root():
    from waksar.ngspice import inline_project

    root = CASES / "ngspice"
    text = inline_project((root / "deck.sp").read_text(), root)
    assert f'sim_args=["{root}/build/x.vvp"]' in text
    assert ".include /elsewhere/models.spice" in text
    assert "$ROOT" not in text


def test_inline_project_writes_root_relative_to_the_run_folder():
    from waksar.ngspice import inline_project

    root = CASES / "ngspice"
    text = inline_project((root / "deck.sp").read_text(), root, root / "Run" / "Folder")
    assert 'sim_args=["../../build/x.vvp"]' in text
    assert ".include /elsewhere/models.spice" in text
    assert "$ROOT" not in text


def test_valid_codes_count_must_match():
    record = RECORDS / "one_code.txt"
    _, codes = measure.valid_codes(record, 1, 0.9)
    assert [code for _, code in codes] == [700]
    with pytest.raises(RecordError):
        measure.valid_codes(record, 2, 0.9)


# convert_tt.txt is the tt record of the convert bench on the extracted array, cut by
# thin_record.py beside it to the rows around every DVALID and DOUT edge and every 400th row.
# The full run printed these codes, each in the middle of its DVALID pulse.
CONVERT_TT = [(5.818e-6, 101), (6.818e-6, 306), (7.818e-6, 511), (8.818e-6, 717), (9.818e-6, 922)]


def test_convert_record_gives_the_codes_of_its_run():
    _, codes = measure.valid_codes(RECORDS / "convert_tt.txt", len(CONVERT_TT), 0.9)
    assert [code for _, code in codes] == [code for _, code in CONVERT_TT]

    # Thinning moves the middle row of each pulse, but never by more than the pulse, one clock.
    for (time, _), (printed, _) in zip(codes, CONVERT_TT):
        assert time == pytest.approx(printed, abs=31.25e-9)


def test_convert_record_with_a_wrong_count_fails():
    for expected in (len(CONVERT_TT) - 1, len(CONVERT_TT) + 1):
        with pytest.raises(RecordError):
            measure.valid_codes(RECORDS / "convert_tt.txt", expected, 0.9)


def test_convert_record_cut_mid_run_fails():
    with pytest.raises(RecordError):
        measure.valid_codes(RECORDS / "convert_tt_truncated.txt", len(CONVERT_TT), 0.9)
