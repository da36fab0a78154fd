"""Short checks of the sequencer power estimate."""

import pytest

from waksar.sequencer_power import PowerError, read_activity, sequencer_mw

HEADER = ["$scope module waksar_sequencer_cosim $end", "$scope module sequencer $end",
          "$var wire 1 ! clk $end", "$var wire 1 \" en $end", "$var wire 1 # dec $end",
          "$var reg 10 $ dout [9:0] $end", "$upscope $end", "$upscope $end", "$enddefinitions $end",
          "#0", "$dumpvars", "0!", "0\"", "0#", "b0 $", "$end"]


def write_vcd(path, dout_every=0, unit_ps=1, length_ps=2_000_000):
    """A 32 MHz clock over 2 us, with DOUT inverted every dout_every clock cycles."""
    lines = [f"$timescale {unit_ps}ps $end"] + HEADER
    level = 0
    for edge in range(1, length_ps // 15_625):
        lines += [f"#{edge * 15_625 // unit_ps}", f"{edge % 2}!"]
        if dout_every and edge % (2 * dout_every) == 1:
            level ^= 1
            lines.append(f"b{str(level) * 10} $")
    lines += [f"#{length_ps // unit_ps}", "1#"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_activity_known_answer(tmp_path):
    activity = read_activity(write_vcd(tmp_path / "clock.vcd", dout_every=2))
    clock_density, clock_duty = activity["clk"]
    assert clock_density == pytest.approx(127 / 2000)
    assert clock_duty == pytest.approx(0.5, abs=0.01)
    assert activity["dout[9]"][0] == pytest.approx(32 / 2000)
    assert activity["dout[0]"][1] == pytest.approx(0.5, abs=0.02)
    assert activity["dec"] == (pytest.approx(1 / 2000), 0.0)


def test_activity_window_leaves_out_the_start(tmp_path):
    vcd = write_vcd(tmp_path / "clock.vcd", dout_every=2)
    whole = read_activity(vcd)
    second_half = read_activity(vcd, start_ns=1000)
    assert second_half["clk"][0] == pytest.approx(64 / 1000, abs=1 / 1000)
    assert second_half["dec"] == (pytest.approx(1 / 1000), 0.0)
    assert second_half["dout[9]"][0] == pytest.approx(whole["dout[9]"][0], rel=0.1)
    with pytest.raises(PowerError):
        read_activity(vcd, start_ns=3000)


def test_power_follows_activity(tmp_path):
    still = sequencer_mw(write_vcd(tmp_path / "still.vcd"), "tt")
    fast = sequencer_mw(write_vcd(tmp_path / "fast.vcd", dout_every=1), "tt")
    slow = sequencer_mw(write_vcd(tmp_path / "slow.vcd", dout_every=2), "tt")
    output_load_mw = 10 * 0.5 * 10e-15 * 1.8 ** 2 * 32e6 * 1e3
    assert fast - still > output_load_mw
    assert fast - still == pytest.approx(2 * (slow - still), rel=0.05)


def test_timescale_does_not_matter(tmp_path):
    in_ps = sequencer_mw(write_vcd(tmp_path / "ps.vcd", dout_every=1), "tt")
    in_ns = sequencer_mw(write_vcd(tmp_path / "ns.vcd", dout_every=1, unit_ps=1000), "tt")
    assert in_ns == pytest.approx(in_ps, rel=1e-3)


def test_supply_scaling(tmp_path):
    vcd = write_vcd(tmp_path / "clock.vcd")
    assert sequencer_mw(vcd, "tt", vdd=3.6) == pytest.approx(4 * sequencer_mw(vcd, "tt", vdd=1.8), rel=1e-6)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(PowerError):
        sequencer_mw(tmp_path / "none.vcd", "tt")


def test_vcd_of_another_design_fails(tmp_path):
    vcd = write_vcd(tmp_path / "clock.vcd")
    vcd.write_text(vcd.read_text().replace("module sequencer", "module other"))
    with pytest.raises(PowerError):
        sequencer_mw(vcd, "tt")


def test_truncated_vcd_fails(tmp_path):
    vcd = write_vcd(tmp_path / "clock.vcd")
    vcd.write_text(vcd.read_text()[:200])
    with pytest.raises(PowerError):
        sequencer_mw(vcd, "tt")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(PowerError):
        sequencer_mw(write_vcd(tmp_path / "clock.vcd"), "ss_hot")
