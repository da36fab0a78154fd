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
    channel = overstress.worst_pairs(found, time, waves, overstress.CHANNEL_PAIRS)
    assert (channel.device, channel.pair) == ("xdut.xpass", "dg")
    assert channel.volts == pytest.approx(2.8, abs=1e-9)
    assert channel.time == pytest.approx(1e-9)
    bulk = overstress.worst_pairs(found, time, waves, overstress.BULK_PAIRS)
    assert (bulk.device, bulk.pair, bulk.volts) == ("xdut.xpass", "gb", pytest.approx(2.9, abs=1e-9))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_is_picked_in_either_order(order):
    time = np.array([0.0, 1e-9])
    waves = {"low": np.array([0.0, 0.1]), "mid": np.array([1.0, 1.2]), "high": np.array([2.0, 2.3])}
    small = Device("xsmall", "sky130_fd_pr__nfet_01v8", {"d": "mid", "g": "low", "s": "low", "b": "low"})
    large = Device("xlarge", "sky130_fd_pr__nfet_01v8", {"d": "high", "g": "mid", "s": "low", "b": "low"})
    worst = overstress.worst_pairs([small, large][::order], time, waves, ("ds",))
    assert (worst.device, worst.volts, worst.time) == ("xlarge", pytest.approx(2.2), 1e-9)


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
