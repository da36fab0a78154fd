from pathlib import Path

import numpy as np
import pytest

from waksar import measure, model
from waksar.measure import LSB_INPUT

ROOT = Path(__file__).resolve().parent.parent

SMALL_ARRAY = """* two units of a bank and a short DAC, as Magic extracts them
.subckt cap_array tap0 dacp bp8 bpd vss
X0 tap0 vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 tap0 vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 dacp bp8 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 dacp bpd sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 tap0 vss 4e-14
Cw1 dacp untied_substrate 80f
Cw2 tap0 dacp 1.5e-15
Cw3 bp8 dacp 0.9f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_array
"""


def test_array_is_read_from_its_extraction():
    array = model.read_array(SMALL_ARRAY)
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
        model.read_array(".subckt other a b\n.ends\n")


def test_floating_metal_is_folded_into_the_ports_it_couples():
    floating = SMALL_ARRAY.replace("Cw2 tap0 dacp 1.5e-15", "Cw2 tap0 plate_7 2f\nCw4 plate_7 vss 2f\n"
                                   "X4 plate_7 plate_7 sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
    array = model.read_array(floating)
    assert array.parasitics[("vss", "tap0")] == pytest.approx(41.0)
    assert ("dacp", "tap0") not in array.parasitics
    assert array.bank("p")[0].tolist() == [2, 0, 0, 0]


def test_resistive_extraction_fails():
    with pytest.raises(ValueError):
        model.read_array(SMALL_ARRAY.replace("Cw2 tap0 dacp 1.5e-15", "R0 tap0 tap0_1 12.5"))


def test_ideal_converter_has_the_ideal_transfer():
    inputs = np.linspace(-1.08, 1.08, 9) + 0.3 * LSB_INPUT
    points = model.dc_transfer(model.Parameters(bank_p=np.full((2, 4), 128 * model.UNIT_FF),
                                                bank_n=np.full((2, 4), 128 * model.UNIT_FF)), inputs)
    assert points == pytest.approx(inputs / LSB_INPUT + 512, abs=1e-6)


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


def test_boxcar_notches_1_mhz_at_every_phase():
    parameters = model.Parameters()
    dc = abs(model.boxcar_response(parameters, 0.0, 0.2, np.pi / 2))
    for phase in np.linspace(0, np.pi, 7):
        assert abs(model.boxcar_response(parameters, 1e6, 0.2, phase)) < 1e-6 * dc
    assert abs(model.boxcar_response(parameters, 1.1e6, 0.2, np.pi / 2)) > 0.05 * dc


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
