#!/usr/bin/env python3
# output gate switching bench

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from fujclk import bench, measure  # noqa: E402
from fujclk.bench import BenchError, say  # noqa: E402

PHASES = ("i", "q", "ib", "qb")
LANES = tuple(f"clk_{phase}{lane}" for phase in PHASES for lane in range(4))
CLOCK_PATH = ("ckp", "ckn") + PHASES + ("divider_current",)
COLUMNS = LANES + ("oi", "oq", "oib", "oqb", "ref", "current", "supply") + CLOCK_PATH
BLOCKS = ("vco_buf", "qdiv", "outgate", "lane_buf", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_8")
INCLUDES = (bench.BENCHES / "package.spice", bench.BENCHES / "gate_fixture.sp")
PERIOD = 400e-12
REF_PERIOD = 6.4e-9

# Spread the switching edges over one 2.5 GHz period by the golden ratio.
OFFSETS = tuple(((k * 0.618034) % 1.0) * PERIOD for k in range(1, 12))


def switching_schedule():
    """Event times of gate.sp in its own time, which starts after the warm-up, and the moments checked."""
    times = {"warm": 6.0e-9, "release": 0.1e-9, "ref_first": 2.0e-9, "ref_step": 130e-12}
    marks = {"opens": [], "bypass": []}

    # close and open the gate twice, each edge at its own phase of the lane clock
    edges = (("close_1", OFFSETS[1]), ("open_1", OFFSETS[0]), ("close_2", OFFSETS[3]), ("open_2", OFFSETS[2]))
    for index, (name, offset) in enumerate(edges):
        base = 4.3e-9 + 2.0e-9 * index
        times[name] = base + offset
        if name.startswith("open"):
            marks["opens"].append(base)

    # request bypass 1.3 ns before a reference edge and leave it 1.6 ns before another
    ref_a = times["ref_first"] + 2 * REF_PERIOD
    times["request_a"] = ref_a - 1.3e-9
    times["leave_a"] = ref_a + 2 * REF_PERIOD - 1.6e-9
    marks["bypass"].append((times["request_a"], ref_a + 2 * REF_PERIOD, times["leave_a"] + 10.8e-9))

    # again at another phase of the reference, leaving 0.5 ns before its edge
    ref_b = ref_a + 4 * REF_PERIOD + times["ref_step"]
    times["request_b"] = ref_b - 1.18e-9
    times["leave_b"] = ref_b + 2 * REF_PERIOD - 0.5e-9
    marks["bypass"].append((times["request_b"], ref_b + 2 * REF_PERIOD, times["leave_b"] + 11.0e-9))

    # close the gate, then power down and wake with gate_en low
    times["close_3"] = 63.9e-9 + OFFSETS[3]
    times["power_down"] = 66.6e-9
    times["wake"] = 68.0e-9
    times["stop"] = 70.0e-9
    return times, marks


def stopped_schedule():
    """Event times of gate_stopped.sp in its own time."""
    times = {"warm": 2.0e-9, "release": 0.1e-9, "ref_first": 2.0e-9, "request": 1.0e-9}
    times["leave"] = times["ref_first"] + 2 * REF_PERIOD - 1.3e-9 + OFFSETS[10]
    times["stop"] = times["ref_first"] + 3 * REF_PERIOD + 1.3e-9
    return times


def check_blocks(netlist, header):
    """Fail plainly when a block the decks use is not defined."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", header + netlist)}
    absent = [name for name in BLOCKS if name not in defined]
    if absent:
        raise BenchError(f"not in the netlist: {', '.join(absent)}")


def after_warm_up(table, warm):
    """The table from the end of the warm-up on, in the deck's own time."""
    absent = [name for name in ("time",) + COLUMNS if name not in table]
    if absent:
        raise BenchError(f"the table has no {', '.join(absent)}")
    keep = table["time"] >= warm
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"the run ends before its warm-up of {warm * 1e9:.1f} ns")
    return {name: (values[keep] - warm if name == "time" else values[keep]) for name, values in table.items()}


def pulses(time, wave, vdd):
    """Start and width of every pulse at mid-swing, and of excursions past a quarter swing that never reach it."""
    mid = measure.crossings(time, wave, vdd / 2, "both")
    starts = list(mid[:-1])
    widths = list(np.diff(mid))
    for level, start_edge, stop_edge in ((0.25 * vdd, "rise", "fall"), (0.75 * vdd, "fall", "rise")):
        begins = measure.crossings(time, wave, level, start_edge)
        ends = measure.crossings(time, wave, level, stop_edge)
        for begin in begins:
            later = ends[ends > begin]
            if later.size and not np.any((mid > begin) & (mid < later[0])):
                starts.append(begin)
                widths.append(later[0] - begin)
    order = np.argsort(starts)
    return np.asarray(starts)[order], np.asarray(widths)[order]


def narrowest(table, vdd, start=-np.inf, stop=np.inf, nets=LANES, kind="lane"):
    """Narrowest pulse on nets that starts within start and stop, and its net."""
    worst, where = np.inf, None
    for net in nets:
        starts, widths = pulses(table["time"], table[net], vdd)
        inside = widths[(starts >= start) & (starts < stop)]
        if inside.size and inside.min() < worst:
            worst, where = inside.min(), net
    if where is None:
        span = "" if np.isinf(start) and np.isinf(stop) else f" from {start * 1e9:.1f} to {stop * 1e9:.1f} ns"
        raise BenchError(f"no {kind} pulse{span}")
    return worst, where


def expect_running(table, vdd, start, stop, period=PERIOD, nets=LANES, least=2):
    for net in nets:
        edges = measure.crossings(table["time"], table[net], vdd / 2, "rise")
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size < least or abs(np.median(np.diff(inside)) - period) > 0.05 * period:
            raise BenchError(f"{net} does not run at {1e-6 / period:.2f} MHz "
                             f"from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")


def expect_low(table, vdd, start, stop, nets=LANES):
    window = (table["time"] > start) & (table["time"] < stop)
    if not np.any(window):
        raise BenchError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    for net in nets:
        if table[net][window].max() > 0.25 * vdd:
            raise BenchError(f"{net} is not held low from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")


def expect_order(table, vdd, after):
    rises = []
    for phase in PHASES:
        edges = measure.crossings(table["time"], table[f"clk_{phase}0"], vdd / 2, "rise")
        edges = edges[edges > after]
        if edges.size == 0:
            raise BenchError(f"clk_{phase}0 never rises after {after * 1e9:.1f} ns")
        rises.append(edges[0])
    in_order = all(later > earlier for earlier, later in zip(rises, rises[1:]))
    if not in_order or rises[-1] - rises[0] > PERIOD:
        raise BenchError(f"the lanes do not open in the order I, Q, Ib, Qb after {after * 1e9:.1f} ns")


def expect_reference(table, vdd, moment):
    if not table["time"][0] <= moment <= table["time"][-1]:
        raise BenchError(f"the run does not reach {moment * 1e9:.1f} ns")
    ref_high = np.interp(moment, table["time"], table["ref"]) > vdd / 2
    for net in LANES:
        lane_high = np.interp(moment, table["time"], table[net]) > vdd / 2
        complement = net[4:-1] in ("ib", "qb")
        if lane_high != (ref_high != complement):
            raise BenchError(f"{net} does not carry the reference at {moment * 1e9:.1f} ns")


def duty_error(table, vdd, start, stop):
    """Largest distance of a lane 0 duty cycle from half a period, in seconds."""
    window = (table["time"] >= start) & (table["time"] <= stop)
    worst = 0.0
    for phase in PHASES:
        share = measure.duty_cycle(table["time"][window], table[f"clk_{phase}0"][window], vdd / 2)
        say(f"lane clk_{phase}0: duty cycle {100 * share:.2f} %")
        worst = max(worst, abs(share - 0.5) * PERIOD)
    return worst


def power_mw(table, start, stop):
    """Mean power of the gate and lane rail from start to stop."""
    window = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    energy = np.trapezoid(table["current"][window] * table["supply"][window], table["time"][window])
    return energy / (stop - start) * 1e3


def resting(table, start, stop):
    """Mean of the clocks, the divider phases and both supply currents from start to stop."""
    window = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    levels = {name: float(np.mean(table[name][window])) for name in CLOCK_PATH + ("current",)}
    levels["vddd_current"] = levels["divider_current"] + levels["current"]
    return levels


def run(run_bench, deck, times, max_step):
    params = dict(times, max_step=max_step)
    run_bench.run_deck(deck, params=params, includes=INCLUDES)
    table = run_bench.table(f"{pathlib.Path(deck).stem}.txt", COLUMNS)
    return after_warm_up(table, times["warm"])


def report(name, table, vdd, start, stop):
    width, net = narrowest(table, vdd, start, stop)
    say(f"{name}: narrowest lane pulse {width * 1e12:.1f} ps on {net}")
    return width


def switching(run_bench):
    times, marks = switching_schedule()
    say(f"gate.sp: power-up, gating, two bypass switches and power-down after {times['warm'] * 1e9:.0f} ns of warm-up")
    table = run(run_bench, "gate.sp", times, 10e-12)
    vdd = run_bench.vdd

    # lanes from power-up, power and duty cycle over four periods
    window = (2.5e-9, 2.5e-9 + 4 * PERIOD)
    expect_running(table, vdd, *window)
    power = power_mw(table, *window)
    duty = duty_error(table, vdd, *window)

    # gate openings
    for start in marks["opens"]:
        expect_order(table, vdd, start)
        expect_running(table, vdd, start + 1.8e-9, start + 2.8e-9)

    # bypass and back
    for request, ref_rise, settled in marks["bypass"]:
        expect_running(table, vdd, request - 1.0e-9, request)
        expect_reference(table, vdd, ref_rise + 1.0e-9)
        expect_reference(table, vdd, ref_rise + REF_PERIOD / 2 + 1.0e-9)
        expect_running(table, vdd, settled - 1.0e-9, settled)

    # power-down and wake-up with gate_en low
    expect_low(table, vdd, times["power_down"] + 0.1e-9, times["stop"])
    rest = resting(table, times["wake"] - 0.3e-9, times["wake"])
    say("power-down: ckp {ckp:.3f} V, ckn {ckn:.3f} V, i {i:.3f}, q {q:.3f}, ib {ib:.3f}, qb {qb:.3f} V, "
        "vddd {vddd_current:.3g} A".format(**rest))

    sections = (("power-up", -np.inf, times["close_1"]), ("gating", times["close_1"], times["request_a"]),
                ("bypass_a", times["request_a"], times["request_b"]),
                ("bypass_b", times["request_b"], times["close_3"]), ("power-down", times["close_3"], np.inf))
    widths = [report(name, table, vdd, start, stop) for name, start, stop in sections]
    return min(widths), duty, power, rest


def stopped(run_bench):
    times = stopped_schedule()
    say("gate_stopped.sp: bypass with the oscillator stopped and run low")
    table = run(run_bench, "gate_stopped.sp", times, 20e-12)
    vdd = run_bench.vdd
    ref_rise = times["ref_first"] + 2 * REF_PERIOD
    expect_reference(table, vdd, ref_rise + 1.0e-9)
    expect_reference(table, vdd, ref_rise + REF_PERIOD / 2 + 1.0e-9)
    end = times["ref_first"] + 3 * REF_PERIOD
    expect_low(table, vdd, end + 0.7e-9, end + 1.3e-9)
    return report("stopped", table, vdd, -np.inf, np.inf)


def main():
    run_bench = bench.Bench()
    check_blocks(run_bench.netlist.read_text(), run_bench.header.read_text())
    narrow, duty, power, rest = switching(run_bench)
    narrow = min(narrow, stopped(run_bench))
    say(f"gate: {run_bench.cpu_s:.0f} s of CPU")
    measure.emit("min_pulse_ps", narrow * 1e12)
    measure.emit("duty_error_ps", duty * 1e12)
    measure.emit("power_mw", power)
    measure.emit("cpu_s", run_bench.cpu_s)
    for name in ("ckp", "ckn") + PHASES:
        measure.emit(f"pd_{name}_v", rest[name])
    measure.emit("pd_divider_ua", rest["divider_current"] * 1e6)
    measure.emit("pd_vddd_ua", rest["vddd_current"] * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"gate bench failed: {error}", file=sys.stderr)
        sys.exit(1)
