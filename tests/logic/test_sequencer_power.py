"""Short checks of the sequencer power estimate."""

from pathlib import Path

import pytest

from waksar.sequencer_power import PowerError, read_activity, sequencer_mw

DUMPS = Path(__file__).resolve().parent.parent / "cases" / "sequencer_power"


def test_activity_known_answer():
    activity = read_activity(DUMPS / "dout_every_second_cycle.vcd")
    clock_density, clock_duty = activity["clk"]
    assert clock_density == pytest.approx(127 / 2000)
    assert clock_duty == pytest.approx(0.5, abs=0.01)
    assert activity["dout[9]"][0] == pytest.approx(32 / 2000)
    assert activity["dout[0]"][1] == pytest.approx(0.5, abs=0.02)
    assert activity["dec"] == (pytest.approx(1 / 2000), 0.0)


def test_activity_window_leaves_out_the_start():
    vcd = DUMPS / "dout_every_second_cycle.vcd"
    whole = read_activity(vcd)
    second_half = read_activity(vcd, start_ns=1000)
    assert second_half["clk"][0] == pytest.approx(64 / 1000, abs=1 / 1000)
    assert second_half["dec"] == (pytest.approx(1 / 1000), 0.0)
    assert second_half["dout[9]"][0] == pytest.approx(whole["dout[9]"][0], rel=0.1)
    with pytest.raises(PowerError):
        read_activity(vcd, start_ns=3000)


def test_power_follows_activity():
    still = sequencer_mw(DUMPS / "clock.vcd", "tt")
    fast = sequencer_mw(DUMPS / "dout_every_cycle.vcd", "tt")
    slow = sequencer_mw(DUMPS / "dout_every_second_cycle.vcd", "tt")
    output_load_mw = 10 * 0.5 * 10e-15 * 1.8 ** 2 * 32e6 * 1e3
    assert fast - still > output_load_mw
    assert fast - still == pytest.approx(2 * (slow - still), rel=0.05)


def test_timescale_does_not_matter():
    in_ps = sequencer_mw(DUMPS / "dout_every_cycle.vcd", "tt")
    in_ns = sequencer_mw(DUMPS / "dout_every_cycle_ns.vcd", "tt")
    assert in_ns == pytest.approx(in_ps, rel=1e-3)


def test_supply_scaling():
    vcd = DUMPS / "clock.vcd"
    assert sequencer_mw(vcd, "tt", vdd=3.6) == pytest.approx(4 * sequencer_mw(vcd, "tt", vdd=1.8), rel=1e-6)


def test_missing_vcd_fails():
    with pytest.raises(PowerError):
        sequencer_mw(DUMPS / "absent.vcd", "tt")


def test_vcd_of_another_design_fails():
    with pytest.raises(PowerError):
        sequencer_mw(DUMPS / "other_design.vcd", "tt")


def test_truncated_vcd_fails():
    with pytest.raises(PowerError):
        sequencer_mw(DUMPS / "truncated.vcd", "tt")


def test_unknown_corner_fails():
    with pytest.raises(PowerError):
        sequencer_mw(DUMPS / "clock.vcd", "ss_hot")
