"""Output gate bench measurements and checks"""

import pathlib

import numpy as np
import pytest

from fujclk import bench
from scripts import bench_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.8
PERIOD = 400e-12
EDGE = 40e-12


gate = bench_script("gate")
TIME = np.arange(0, 6e-9, 2e-12)


def wave(edges, start_high=False, time=TIME):
    """Levels that ramp between the rails over EDGE, centred on each edge time."""
    level = np.full(time.size, VDD if start_high else 0.0)
    high = start_high
    for moment in edges:
        ramp = np.clip((time - moment) / EDGE + 0.5, 0, 1)
        level = np.where(time >= moment - EDGE / 2, VDD * (1 - ramp) if high else VDD * ramp, level)
        high = not high
    return level


def clock(start, stop, period=PERIOD, high=PERIOD / 2, delay=0.0):
    edges = []
    for rise in np.arange(start + delay, stop, period):
        edges += [rise, rise + high]
    return wave(edges)


def table_of(lanes, ref=None, time=TIME):
    table = {"time": time, "ref": np.zeros(time.size) if ref is None else ref}
    for name in gate.LANES:
        table[name] = lanes.get(name, np.zeros(time.size))
    for name in ("oi", "oq", "oib", "oqb", "current", "supply") + gate.CLOCK_PATH:
        table[name] = np.zeros(time.size)
    return table


def running_lanes(start=1e-9, stop=5e-9, period=PERIOD):
    delays = {"i": 0.0, "q": period / 4, "ib": period / 2, "qb": 3 * period / 4}
    return {name: clock(start, stop, period, period / 2, delays[name[4:-1]]) for name in gate.LANES}


# pulses
def test_pulses_reads_high_and_low_widths_of_a_clock():
    _, widths = gate.pulses(TIME, clock(1e-9, 3e-9, high=150e-12), VDD)
    assert widths[0::2] == pytest.approx(np.full(5, 150e-12), abs=0.5e-12)
    assert widths[1::2] == pytest.approx(np.full(4, 250e-12), abs=0.5e-12)


def test_pulses_counts_a_runt_that_never_reaches_mid_swing():
    runt = 0.4 * VDD * np.clip(1 - np.abs(TIME - 2e-9) / 100e-12, 0, 1)
    starts, widths = gate.pulses(TIME, runt, VDD)
    assert widths.size == 1
    assert widths[0] == pytest.approx(75e-12, abs=1e-12)
    assert starts[0] == pytest.approx(2e-9 - 37.5e-12, abs=1e-12)


def test_pulses_counts_a_dip_from_the_high_rail():
    dip = VDD - 0.4 * VDD * np.clip(1 - np.abs(TIME - 2e-9) / 100e-12, 0, 1)
    _, widths = gate.pulses(TIME, dip, VDD)
    assert widths == pytest.approx([75e-12], abs=1e-12)


def test_pulses_of_a_flat_lane_is_empty():
    _, widths = gate.pulses(TIME, np.zeros(TIME.size), VDD)
    assert widths.size == 0


# narrowest
@pytest.mark.parametrize("short, long", [("clk_q2", "clk_ib1"), ("clk_ib1", "clk_q2")])
def test_narrowest_picks_the_shorter_pulse_on_either_lane(short, long):
    lanes = {short: wave([2e-9, 2e-9 + 170e-12]), long: wave([3e-9, 3e-9 + 185e-12])}
    width, net = gate.narrowest(table_of(lanes), VDD)
    assert net == short
    assert width == pytest.approx(170e-12, abs=0.5e-12)


def test_narrowest_keeps_to_its_window():
    lanes = {"clk_i0": wave([2e-9, 2e-9 + 170e-12]), "clk_q0": wave([3e-9, 3e-9 + 185e-12])}
    width, net = gate.narrowest(table_of(lanes), VDD, 2.5e-9, 4e-9)
    assert (net, round(width * 1e12)) == ("clk_q0", 185)


def test_narrowest_fails_without_a_pulse():
    with pytest.raises(bench.BenchError, match="no lane pulse"):
        gate.narrowest(table_of({}), VDD)


# running, low, order and reference checks
def test_expect_running_accepts_the_lane_clock():
    gate.expect_running(table_of(running_lanes()), VDD, 2e-9, 4e-9)


def test_expect_running_refuses_half_the_rate():
    with pytest.raises(bench.BenchError, match="does not run"):
        gate.expect_running(table_of(running_lanes(period=2 * PERIOD)), VDD, 2e-9, 4e-9)


def test_expect_running_refuses_one_silent_lane():
    lanes = running_lanes()
    lanes["clk_qb3"] = np.zeros(TIME.size)
    with pytest.raises(bench.BenchError, match="clk_qb3"):
        gate.expect_running(table_of(lanes), VDD, 2e-9, 4e-9)


def test_expect_low_accepts_quiet_lanes_and_refuses_a_pulse():
    lanes = running_lanes(stop=3e-9)
    gate.expect_low(table_of(lanes), VDD, 3.5e-9, 5.5e-9)
    lanes["clk_i2"] = wave([4.5e-9, 4.5e-9 + 100e-12])
    with pytest.raises(bench.BenchError, match="clk_i2"):
        gate.expect_low(table_of(lanes), VDD, 3.5e-9, 5.5e-9)


def test_expect_low_refuses_an_empty_window():
    with pytest.raises(bench.BenchError, match="no samples"):
        gate.expect_low(table_of({}), VDD, 7e-9, 8e-9)


def test_expect_order_accepts_i_q_ib_qb():
    gate.expect_order(table_of(running_lanes()), VDD, 0.5e-9)


def test_expect_order_refuses_q_before_i():
    lanes = running_lanes()
    lanes["clk_i0"], lanes["clk_q0"] = lanes["clk_q0"], lanes["clk_i0"]
    with pytest.raises(bench.BenchError, match="order"):
        gate.expect_order(table_of(lanes), VDD, 0.5e-9)


def test_expect_order_refuses_a_lane_that_opens_a_period_late():
    lanes = running_lanes()
    lanes["clk_qb0"] = clock(1e-9 + PERIOD, 5e-9, delay=3 * PERIOD / 4)
    with pytest.raises(bench.BenchError, match="order"):
        gate.expect_order(table_of(lanes), VDD, 0.5e-9)


def test_expect_order_refuses_a_lane_that_never_opens():
    lanes = running_lanes()
    lanes["clk_ib0"] = np.zeros(TIME.size)
    with pytest.raises(bench.BenchError, match="clk_ib0 never rises"):
        gate.expect_order(table_of(lanes), VDD, 0.5e-9)


def reference_lanes(ref):
    return {name: (VDD - ref if name[4:-1] in ("ib", "qb") else ref) for name in gate.LANES}


def test_expect_reference_accepts_ref_and_its_complement():
    ref = wave([1e-9, 4e-9])
    table = table_of(reference_lanes(ref), ref)
    gate.expect_reference(table, VDD, 2e-9)
    gate.expect_reference(table, VDD, 5e-9)


def test_expect_reference_refuses_swapped_lanes():
    ref = wave([1e-9, 4e-9])
    with pytest.raises(bench.BenchError, match="does not carry"):
        gate.expect_reference(table_of(reference_lanes(VDD - ref), ref), VDD, 2e-9)


def test_expect_reference_refuses_a_moment_after_the_run():
    ref = wave([1e-9, 4e-9])
    with pytest.raises(bench.BenchError, match="does not reach"):
        gate.expect_reference(table_of(reference_lanes(ref), ref), VDD, 7e-9)


# duty cycle and power
@pytest.mark.parametrize("wide", ["q", "qb"])
def test_duty_error_takes_the_worst_phase(wide):
    lanes = running_lanes()
    lanes[f"clk_{wide}0"] = clock(1e-9, 5e-9, high=208e-12, delay=PERIOD / 4 if wide == "q" else 3 * PERIOD / 4)
    lanes["clk_i0"] = clock(1e-9, 5e-9, high=197e-12)
    assert gate.duty_error(table_of(lanes), VDD, 2e-9, 4e-9) == pytest.approx(8e-12, abs=0.3e-12)


def test_power_mw_of_a_steady_load():
    table = table_of({})
    table["current"] = np.full(TIME.size, 2e-3)
    table["supply"] = np.full(TIME.size, VDD)
    assert gate.power_mw(table, 1e-9, 3e-9) == pytest.approx(3.6, rel=1e-3)


def test_power_mw_refuses_an_empty_window():
    with pytest.raises(bench.BenchError, match="no samples"):
        gate.power_mw(table_of({}), 7e-9, 8e-9)


# power-down state
def test_resting_reads_each_level_and_adds_both_rails():
    table = table_of({})
    table["ckn"] = np.where(TIME < 3e-9, VDD, 0.02)
    table["ib"] = np.full(TIME.size, VDD)
    table["divider_current"] = np.where(TIME < 3e-9, 1e-3, 2e-7)
    table["current"] = np.full(TIME.size, 5e-8)
    rest = gate.resting(table, 4e-9, 5e-9)
    assert rest["ckp"] == pytest.approx(0.0)
    assert rest["ckn"] == pytest.approx(0.02)
    assert rest["ib"] == pytest.approx(VDD)
    assert rest["q"] == pytest.approx(0.0)
    assert rest["divider_current"] == pytest.approx(2e-7)
    assert rest["vddd_current"] == pytest.approx(2.5e-7)


def test_resting_refuses_an_empty_window():
    with pytest.raises(bench.BenchError, match="no samples"):
        gate.resting(table_of({}), 7e-9, 8e-9)


def test_resting_refuses_a_missing_column():
    table = table_of({})
    del table["ckn"]
    with pytest.raises(KeyError):
        gate.resting(table, 1e-9, 2e-9)


# tables and netlists
def test_after_warm_up_shifts_time_to_the_deck():
    table = gate.after_warm_up(table_of({}), 2e-9)
    assert table["time"][0] == pytest.approx(0.0)
    assert table["time"][-1] == pytest.approx(TIME[-1] - 2e-9)
    assert table["clk_i0"].size == table["time"].size


def test_after_warm_up_refuses_a_short_run_or_a_missing_column():
    with pytest.raises(bench.BenchError, match="before its warm-up"):
        gate.after_warm_up(table_of({}), 8e-9)
    table = table_of({})
    del table["supply"]
    with pytest.raises(bench.BenchError, match="supply"):
        gate.after_warm_up(table, 1e-9)


def test_garbled_wrdata_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "gate.txt").write_text(" 0 1.8 0 1.8\n 1e-12 x 1e-12 1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.Bench().table("gate.txt", gate.COLUMNS)


def test_check_blocks_names_what_is_missing():
    netlist = "".join(f".subckt {name} a b\n.ends\n" for name in gate.BLOCKS if name != "qdiv")
    with pytest.raises(bench.BenchError, match="qdiv"):
        gate.check_blocks(netlist, "* header\n")
    gate.check_blocks(netlist + ".SUBCKT QDIV a b\n.ends\n", "* header\n")


# schedules against their decks
@pytest.mark.parametrize("deck, schedule", [("gate.sp", "switching_schedule"), ("gate_stopped.sp", "stopped_schedule")])
def test_every_scheduled_time_is_a_deck_parameter(deck, schedule):
    found = getattr(gate, schedule)()
    times = found[0] if isinstance(found, tuple) else found
    bench.set_params((ROOT / "benches" / deck).read_text(), dict(times, max_step=10e-12))


def test_switching_events_run_in_order_at_their_clock_phases():
    times, marks = gate.switching_schedule()
    order = ["release", "close_1", "open_1", "close_2", "open_2", "request_a", "leave_a", "request_b",
             "leave_b", "close_3", "power_down", "wake", "stop"]
    assert all(times[first] < times[second] for first, second in zip(order, order[1:]))
    phases = [round((times[name] % PERIOD) * 1e12, 1) for name in ("close_1", "open_1", "close_2", "open_2")]
    assert phases == [394.4, 147.2, 88.9, 241.6]
    requests = [request for request, _, _ in marks["bypass"]]
    assert requests == pytest.approx([times["request_a"], times["request_b"]])
