import numpy as np
import pytest

from waksar import model
from waksar.measure import LSB_INPUT

SMALL_ARRAY = """* two units of a bank and a short DAC
.subckt cap_array tap0 dacp bp8 bpd vss
Xa0 tap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xa1 tap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cwire_tap0 tap0 vss 4e-14
Xd0 dacp bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xd1 dacp bpd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cwire_dacp dacp vss 80f
.ends cap_array
"""


def test_array_is_read_from_its_netlist():
    array = model.read_array(SMALL_ARRAY)
    assert array.bank_p[0].tolist() == [2, 0, 0, 0]
    assert array.bank_wire_p[0][0] == pytest.approx(40.0)
    assert array.dac_p.tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert array.node_wire_ff == pytest.approx(40.0)


def test_netlist_without_the_array_fails():
    with pytest.raises(ValueError):
        model.read_array(".subckt other a b\n.ends\n")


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
