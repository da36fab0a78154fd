from pathlib import Path

import numpy as np
import pytest

from waksar import overstress
from waksar.overstress import Device, OverstressError, Worst

CASES = Path(__file__).resolve().parent / "cases" / "overstress"
NETLIST = (CASES / "cells.spice").read_text()
DECK = (CASES / "deck.sp").read_text()


def devices():
    return overstress.deck_devices(NETLIST, DECK, ["pair"])


def test_devices_are_read_through_the_hierarchy():
    found = {device.name: device for device in devices()}
    assert sorted(found) == ["xdut.xfirst.xn", "xdut.xfirst.xp", "xdut.xpass"]
    assert found["xdut.xfirst.xn"].nodes == {"d": "xdut.middle", "g": "a", "s": "0", "b": "0"}
    assert found["xdut.xfirst.xp"].nodes == {"d": "xdut.middle", "g": "a", "s": "vdd", "b": "vdd"}
    assert found["xdut.xpass"].nodes == {"d": "xdut.middle", "g": "g", "s": "b", "b": "0"}
    assert overstress.nodes_of(found.values()) == ["a", "b", "g", "vdd", "xdut.middle"]


def test_known_waves_give_the_worst_pair():
    found = devices()
    time, waves = overstress.read_waves(CASES / "waves.dat", overstress.nodes_of(found))
    worst = overstress.worst_of(found, time, waves)
    assert (worst["stress"].device, worst["stress"].pair) == ("xdut.xpass", "gd")
    assert worst["stress"].volts == pytest.approx(2.8, abs=1e-9)
    assert worst["stress"].time == pytest.approx(1e-9)
    # xpass inverts at 1 ns (gate 2.9 V over source 0.2 V and drain 0.1 V), so its 2.9 V gate to
    # bulk is reported and not counted
    assert worst["inverted_bulk"].volts == pytest.approx(2.9, abs=1e-9)
    assert worst["junction_reverse"].volts == pytest.approx(1.8, abs=1e-9)


def waves_of(**columns):
    time = np.arange(len(next(iter(columns.values())))) * 1e-9
    return time, {name: np.array(values, dtype=float) for name, values in columns.items()}


NMOS = Device("xn", "sky130_fd_pr__nfet_01v8", {"d": "d", "g": "g", "s": "s", "b": "b"})
PMOS = Device("xp", "sky130_fd_pr__pfet_01v8", {"d": "d", "g": "g", "s": "s", "b": "b"})


def test_nmos_gate_to_bulk_under_inversion_is_not_counted():
    time, waves = waves_of(d=[1.5, 1.5], s=[1.4, 1.4], g=[3.3, 3.3], b=[0.0, 0.0])
    worst = overstress.worst_of([NMOS], time, waves)
    assert worst["stress"].volts == pytest.approx(1.9)
    assert worst["stress"].pair == "gs"
    assert worst["inverted_bulk"].volts == pytest.approx(3.3)


def test_nmos_gate_to_bulk_without_a_channel_is_counted():
    # gate 2.1 V below the bulk, source and drain above it: no channel, the oxide takes it all
    time, waves = waves_of(d=[0.0, 0.1], s=[0.0, 0.05], g=[0.0, -0.1], b=[2.0, 2.0])
    worst = overstress.worst_of([NMOS], time, waves)
    assert (worst["stress"].pair, worst["stress"].volts) == ("gb", pytest.approx(2.1))
    assert worst["stress"].time == pytest.approx(1e-9)
    assert worst["inverted_bulk"].volts == pytest.approx(0.0)


def test_pmos_polarity():
    # gate 3.0 V below a bulk at 2.0 V while under source and drain: a PMOS channel, not counted
    time, waves = waves_of(d=[0.5, 0.5], s=[0.6, 0.6], g=[-1.0, -1.0], b=[2.0, 2.0])
    inverted = overstress.worst_of([PMOS], time, waves)
    assert inverted["inverted_bulk"].volts == pytest.approx(3.0)
    assert inverted["stress"].volts == pytest.approx(1.6)
    # the same gate above the higher of source and drain: no channel, counted
    time, waves = waves_of(d=[0.5, 0.5], s=[0.6, 0.6], g=[4.1, 4.1], b=[2.0, 2.0])
    off = overstress.worst_of([PMOS], time, waves)
    assert off["stress"].volts == pytest.approx(3.6)
    assert off["stress"].pair == "gd"
    assert off["inverted_bulk"].volts == pytest.approx(0.0)


@pytest.mark.parametrize("device, sign", [(NMOS, 1), (PMOS, -1)])
def test_junctions_of_both_types(device, sign):
    # drain 3.3 V on the reverse side of the bulk, source 0.25 V on the forward side
    time, waves = waves_of(d=[1.0, 1.0 + sign * 3.3], s=[1.0, 1.0 - sign * 0.25], g=[1.0, 1.0],
                           b=[1.0, 1.0])
    worst = overstress.worst_of([device], time, waves)
    assert (worst["junction_reverse"].pair, worst["junction_reverse"].volts) == ("db", pytest.approx(3.3))
    assert (worst["junction_forward"].pair, worst["junction_forward"].volts) == ("sb", pytest.approx(0.25))


def test_unknown_device_type_fails():
    resistor = Device("xr", "sky130_fd_pr__res_high_po", {"d": "d", "g": "g", "s": "s", "b": "b"})
    time, waves = waves_of(d=[0.0], g=[0.0], s=[0.0], b=[0.0])
    with pytest.raises(OverstressError, match="neither"):
        overstress.worst_of([resistor], time, waves)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_is_picked_in_either_order(order):
    time = np.array([0.0, 1e-9])
    waves = {"low": np.array([0.0, 0.1]), "mid": np.array([1.0, 1.2]), "high": np.array([2.0, 2.3])}
    small = Device("xsmall", "sky130_fd_pr__nfet_01v8", {"d": "mid", "g": "low", "s": "low", "b": "low"})
    large = Device("xlarge", "sky130_fd_pr__nfet_01v8", {"d": "high", "g": "mid", "s": "low", "b": "low"})
    worst = overstress.worst_of([small, large][::order], time, waves)["stress"]
    assert (worst.device, worst.pair, worst.volts, worst.time) == ("xlarge", "ds", pytest.approx(2.2), 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_case_is_kept_in_either_order(order):
    first, second = Worst(1.9, "xa", "ds", 0.0, "one"), Worst(2.1, "xb", "gs", 0.0, "two")
    pair = [first, second][::order]
    assert overstress.worse(*pair).case == "two"


def test_missing_node_fails():
    with pytest.raises(OverstressError, match="xdut.absent"):
        overstress.read_waves(CASES / "waves.dat", ["a", "xdut.absent"])


def test_missing_record_fails():
    with pytest.raises(OverstressError):
        overstress.read_waves(CASES / "absent.dat", ["a"])


def test_garbled_record_fails():
    with pytest.raises(OverstressError, match=":3:"):
        overstress.read_waves(CASES / "garbled.dat", ["a"])


def test_truncated_record_fails():
    with pytest.raises(OverstressError, match=":4:"):
        overstress.read_waves(CASES / "truncated.dat", ["a"])


def test_bare_device_line_fails():
    with pytest.raises(OverstressError, match="cannot read"):
        overstress.deck_devices((CASES / "bare_device.spice").read_text(), DECK, ["pair"])


def test_cell_without_instance_fails():
    with pytest.raises(OverstressError, match="inverter"):
        overstress.deck_devices(NETLIST, DECK, ["pair", "inverter"])


def test_case_that_ran_is_proved():
    time, waves = waves_of(plate=[0.75, 0.3], dec=[0.0, 1.98])
    overstress.prove([("plate", 0.75, None), ("dec", 0.1, 1.8)], waves)


@pytest.mark.parametrize("proof, message", [
    ([("plate", 0.0, None)], "starts at 0.750"),
    ([("dec", 0.1, 1.99)], "spans"),
    ([("dec", -0.1, 1.8)], "spans"),
    ([("absent", 0.0, None)], "no record"),
])
def test_case_that_did_not_run_fails(proof, message):
    time, waves = waves_of(plate=[0.75, 0.3], dec=[0.0, 1.98])
    with pytest.raises(OverstressError, match=message):
        overstress.prove(proof, waves, "case 0")
