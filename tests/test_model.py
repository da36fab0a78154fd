from pathlib import Path

import numpy as np
import pytest

from waksar import measure, model
from waksar.measure import LSB_INPUT, ideal_code

ROOT = Path(__file__).resolve().parent.parent

ARRAYS = Path(__file__).resolve().parent / "cases" / "model"


def read_case(name):
    return model.read_array((ARRAYS / name).read_text())


def test_array_is_read_from_its_extraction():
    array = read_case("small_array.spice")
    assert array.bank("p")[0].tolist() == [2, 0, 0, 0]
    assert array.dac("p").tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert array.parasitics[("vss", "tap0")] == pytest.approx(40.0)
    assert array.parasitics[("vss", "dacp")] == pytest.approx(80.0)
    assert array.parasitics[("dacp", "tap0")] == pytest.approx(1.5)
    assert array.parasitics[("dacp", "bp8")] == pytest.approx(0.9)


def test_schematic_array_has_its_units_and_no_wires():
    array = model.read_array((ROOT / "cells" / "cap_array.spice").read_text())
    assert array.dac("n").tolist() == model.DAC_UNITS + [1]
    assert array.bank("n").tolist() == [[model.BANK_UNITS] * 4] * 2
    assert array.parasitics == {}


def test_netlist_without_the_array_fails():
    with pytest.raises(ValueError):
        read_case("other_subckt.spice")


def test_floating_metal_is_folded_into_the_ports_it_couples():
    array = read_case("small_array_floating.spice")
    assert array.parasitics[("vss", "tap0")] == pytest.approx(41.0)
    assert ("dacp", "tap0") not in array.parasitics
    assert array.bank("p")[0].tolist() == [2, 0, 0, 0]


def test_resistive_extraction_fails():
    with pytest.raises(ValueError):
        read_case("small_array_resistive.spice")


def test_ideal_converter_has_the_ideal_transfer():
    inputs = np.linspace(-1.08, 1.08, 9) + 0.3 * LSB_INPUT
    points = model.dc_transfer(model.Parameters(bank_p=np.full((2, 4), 128 * model.UNIT_FF),
                                                bank_n=np.full((2, 4), 128 * model.UNIT_FF)), inputs)
    assert points == pytest.approx(inputs / LSB_INPUT + 512, abs=1e-6)


def test_ideal_converter_gives_the_ideal_code():
    ideal = model.Parameters(bank_p=np.full((2, 4), 128 * model.UNIT_FF),
                             bank_n=np.full((2, 4), 128 * model.UNIT_FF))
    steps = np.array([-500, -333, -160, -41, -1, 0, 97, 250, 499])
    inputs = (steps + 0.5) * LSB_INPUT
    expected = ideal_code(inputs)
    assert expected.tolist() == (steps + 512).tolist()
    for bank in (0, 1):
        codes = [model.convert(ideal, [0.9 + value / 2] * 4, [0.9 - value / 2] * 4, bank)[0] for value in inputs]
        assert codes == expected.tolist()


def test_ideal_converter_sndr_is_quantisation_alone():
    ideal = model.Parameters(bank_p=np.full((2, 4), 128 * model.UNIT_FF),
                             bank_n=np.full((2, 4), 128 * model.UNIT_FF))
    sndr, tone = model.sine_sndr(ideal)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.5)
    assert tone == pytest.approx(20e3, rel=0.05)



def test_record_of_an_ideal_converter_is_the_ideal_code_of_each_boxcar_mean():
    ideal = model.Parameters(bank_p=np.full((2, 4), 128 * model.UNIT_FF),
                             bank_n=np.full((2, 4), 128 * model.UNIT_FF))
    codes, tone = model.sine_record(ideal, 64, 1)
    times = np.arange(64)[:, None] * 1e-6 + np.arange(4) * 250e-9
    means = (10 ** (-1 / 20) * 1.2 * np.sin(2 * np.pi * tone * times)).mean(axis=1)
    assert tone == 15625.0
    assert codes.tolist() == measure.ideal_code(means).tolist()


def test_record_starts_on_the_bank_it_is_told():
    uneven = model.Parameters(bank_p=np.array([[480.0] * 4, [440.0] * 4]), bank_n=np.full((2, 4), 460.0))
    first_a, _ = model.sine_record(uneven, 64, 1, first_bank=0)
    first_b, _ = model.sine_record(uneven, 64, 1, first_bank=1)
    swapped = model.Parameters(bank_p=uneven.bank_p[::-1].copy(), bank_n=uneven.bank_n)
    assert first_a.tolist() != first_b.tolist()
    assert first_b.tolist() == model.sine_record(swapped, 64, 1, first_bank=0)[0].tolist()


def test_short_msb_costs_sndr():
    good = model.Parameters(bank_p=np.full((2, 4), 128 * model.UNIT_FF),
                            bank_n=np.full((2, 4), 128 * model.UNIT_FF))
    short = model.Parameters(bank_p=good.bank_p, bank_n=good.bank_n)
    short.dac_p = good.dac_p.copy()
    short.dac_p[0] = 248 * model.UNIT_FF
    assert model.sine_sndr(good)[0] - model.sine_sndr(short)[0] > 6


def test_boxcar_zeros_lie_at_multiples_of_1_mhz():
    ideal = model.Parameters(bank_p=np.full((2, 4), 128 * model.UNIT_FF),
                             bank_n=np.full((2, 4), 128 * model.UNIT_FF))
    amplitude = 0.2
    dc = model.boxcar_response(ideal, 0.0, amplitude, np.pi / 2)
    assert dc == pytest.approx(amplitude / 2, rel=1e-9)

    phases = np.linspace(0, 2 * np.pi, 73)
    for frequency in (1e6, 2e6, 3e6):
        for phase in phases:
            assert abs(model.boxcar_response(ideal, frequency, amplitude, phase)) < 1e-9 * dc

    # Four samples 250 ns apart pass |sin(4 pi f T) / (4 sin(pi f T))| of a tone, at its worst phase
    # 0.653 at 0.5 MHz and 0.271 at 1.5 and 2.5 MHz.
    for frequency, gain in ((0.5e6, 0.6533), (1.5e6, 0.2706), (2.5e6, 0.2706)):
        peak = max(abs(model.boxcar_response(ideal, frequency, amplitude, phase)) for phase in phases)
        assert peak / dc == pytest.approx(gain, rel=2e-3)


def test_couplings_act_as_capacitors_between_their_nets():
    inputs = np.linspace(-1.08, 1.08, 9) + 0.3 * LSB_INPUT
    banks = dict(bank_p=np.full((2, 4), 128 * model.UNIT_FF), bank_n=np.full((2, 4), 128 * model.UNIT_FF))
    wider = model.Parameters(**banks)
    wider.dac_p = wider.dac_p.copy()
    wider.dac_n = wider.dac_n.copy()
    wider.dac_p[0] += 8 * model.UNIT_FF
    wider.dac_n[0] += 8 * model.UNIT_FF
    coupled = model.Parameters(**banks, couplings={("dacp", "bp8"): 8 * model.UNIT_FF,
                                                   ("dacn", "bn8"): 8 * model.UNIT_FF})
    ideal = inputs / LSB_INPUT + 512
    assert model.dc_transfer(coupled, inputs) == pytest.approx(model.dc_transfer(wider, inputs), abs=1e-6)
    assert np.max(np.abs(model.dc_transfer(coupled, inputs) - ideal)) > 3


def test_couplings_within_a_node_leave_the_ideal_transfer():
    inputs = np.linspace(-1.08, 1.08, 9) + 0.3 * LSB_INPUT
    coupled = model.Parameters(bank_p=np.full((2, 4), 128 * model.UNIT_FF),
                               bank_n=np.full((2, 4), 128 * model.UNIT_FF),
                               couplings={("dacp", "tap1"): 300.0, ("tan0", "tan3"): 100.0})
    assert model.dc_transfer(coupled, inputs) == pytest.approx(inputs / LSB_INPUT + 512, abs=1e-6)


def test_coupling_across_sampled_plates_samples_the_difference():
    inputs = np.linspace(-1.08, 1.08, 9) + 0.3 * LSB_INPUT
    bank = np.full((2, 4), 128 * model.UNIT_FF)
    coupled = model.Parameters(bank_p=bank, bank_n=bank, couplings={("tap0", "tan0"): 20.0})
    widened = bank.copy()
    widened[0, 0] += 40.0
    wider = model.Parameters(bank_p=widened, bank_n=widened)
    assert model.dc_transfer(coupled, inputs) == pytest.approx(model.dc_transfer(wider, inputs), abs=1e-6)
    assert model.dc_transfer(coupled, inputs)[-1] - (inputs[-1] / LSB_INPUT + 512) > 3
