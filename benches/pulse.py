#!/usr/bin/env python3
# Output gate pulse bench

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from fujclk import bench, measure  # noqa: E402
from fujclk.bench import BenchError, say  # noqa: E402
import gate  # noqa: E402

OUTPUTS = ("oi", "oq", "oib", "oqb")
INPUTS = ("i", "q", "ib", "qb")
COLUMNS = OUTPUTS + ("ref",) + INPUTS
LOADS = (bench.ROOT / "blocks" / "lane_buf.spice",)
PERIOD = gate.PERIOD
REF_PERIOD = gate.REF_PERIOD
PHASE_START = 0.3e-9
PHASE_EDGE = 40e-12
REF_FIRST = 1.6e-9
REF_EDGE = 50e-12
RELEASE = 0.5e-9
GATINGS = 4
TRIPS = 4
MAX_STEP = 10e-12
HOLD = 3.6e-9
SETTLE = 2.0e-9
EARLIEST = 0.8e-9

# golden-ratio offsets against the I rising edge, one for each event
OFFSETS = tuple(((k * 0.618034) % 1.0) * PERIOD for k in range(1, 3 * GATINGS + 3 * TRIPS))
I_RISE = PHASE_START + PHASE_EDGE / 2


def on_phase(moment, offset):
    """The I rising edge nearest moment, moved on by offset."""
    return I_RISE + round((moment - I_RISE) / PERIOD) * PERIOD + offset


def schedule():
    """Event times of pulse.sp, and the windows in which the outputs are checked."""
    offsets = iter(OFFSETS)
    times = {"release": RELEASE, "phase_start": PHASE_START, "phase_edge": PHASE_EDGE,
             "ref_first": REF_FIRST, "ref_edge": REF_EDGE, "max_step": MAX_STEP}
    checks = {"running": [], "low": [], "bypass": [], "rises": []}

    # close and open the gate, each edge at its own phase of I
    start = RELEASE + 5.1e-9
    checks["running"].append((RELEASE + 3.5e-9, start))
    for k in range(1, GATINGS + 1):
        times[f"close_{k}"] = on_phase(start + (2 * k - 2) * HOLD, next(offsets))
        times[f"open_{k}"] = on_phase(start + (2 * k - 1) * HOLD, next(offsets))
        checks["low"].append((times[f"close_{k}"] + SETTLE, times[f"open_{k}"] + EARLIEST))
        following = start + 2 * k * HOLD
        checks["running"].append((times[f"open_{k}"] + SETTLE, following + EARLIEST))

    # Each bypass trip takes three reference periods. The request comes 2.1 to 2.9 ns before
    # a reference rise, and the reference is moved against the phases before each later trip,
    # so the PLL side reopens at another phase each time.
    index = int(np.ceil((following + 1.2e-9 + 2.9e-9 - REF_FIRST) / REF_PERIOD))
    shift = 0.0
    for k in range(1, TRIPS + 1):
        if k > 1:
            step = next(offsets)
            shift += step
            times[f"shift_{k}"], times[f"from_{k}"] = step, index
        rise = REF_FIRST + index * REF_PERIOD + shift
        times[f"request_{k}"] = on_phase(rise - 2.7e-9, next(offsets))
        times[f"leave_{k}"] = rise + REF_PERIOD - 1.0e-9 - 2.0e-9 * next(offsets) / PERIOD
        checks["bypass"].append((rise + REF_PERIOD + REF_PERIOD / 4, rise + REF_PERIOD * 7 / 4))
        checks["rises"].append(rise)
        if k > 1:
            checks["running"].append((previous + 2 * REF_PERIOD + 2.5e-9, times[f"request_{k}"]))
        previous = rise
        index += 3
    times["stop"] = previous + 2 * REF_PERIOD + 2.5e-9 + 1.6e-9
    checks["running"].append((previous + 2 * REF_PERIOD + 2.5e-9, times["stop"]))
    return times, checks


def sections(times):
    """Named stretches of the run for the progress report, each from its first event."""
    marks = [("power-up", 0.0), ("gating", times["close_1"])]
    marks += [(f"bypass_{k}", times[f"request_{k}"]) for k in range(1, TRIPS + 1)]
    ends = [start for _, start in marks[1:]] + [np.inf]
    return [(name, start, stop) for (name, start), stop in zip(marks, ends)]


def phase_of(moment):
    return ((moment - I_RISE) % PERIOD) / PERIOD


def expect_reference(table, vdd, moments):
    for moment in moments:
        ref_high = np.interp(moment, table["time"], table["ref"]) > vdd / 2
        for net in OUTPUTS:
            high = np.interp(moment, table["time"], table[net]) > vdd / 2
            if high != (ref_high != net.endswith("b")):
                raise BenchError(f"{net} does not carry the reference at {moment * 1e9:.2f} ns")


def edge_time(table, vdd, start):
    """Mean 10 to 90 % edge of the four phases at the gate's pins."""
    spans = []
    for net in INPUTS:
        for edge, first in (("rise", 0.1), ("fall", 0.9)):
            begins = measure.crossings(table["time"], table[net], first * vdd, edge)
            ends = measure.crossings(table["time"], table[net], (1 - first) * vdd, edge)
            begins, ends = begins[begins > start], ends[ends > start]
            count = min(begins.size, ends.size)
            if count == 0:
                raise BenchError(f"{net} has no whole edge after {start * 1e9:.1f} ns")
            spans.append(np.mean(ends[:count] - begins[:count]))
    return float(np.mean(spans))


def main():
    run_bench = bench.Bench()
    vdd = run_bench.vdd
    times, checks = schedule()
    say(f"pulse.sp at {run_bench.corner}: power-up, {GATINGS} closings and openings, "
        f"{TRIPS} bypass trips, {times['stop'] * 1e9:.1f} ns")
    for k in range(1, GATINGS + 1):
        say(f"gating {k}: close at phase {phase_of(times[f'close_{k}']):.3f}, "
            f"open at phase {phase_of(times[f'open_{k}']):.3f} of I")
    for k, rise in enumerate(checks["rises"], 1):
        say(f"bypass {k}: request at phase {phase_of(times[f'request_{k}']):.3f} of I, "
            f"{(rise - times[f'request_{k}']) * 1e9:.2f} ns before a reference rise at phase {phase_of(rise):.3f}")

    # run the deck, then find the narrowest pulse of each output in each stretch, runts included
    run_bench.run_deck("pulse.sp", params=times, includes=LOADS)
    table = run_bench.table("pulse.txt", COLUMNS)
    narrowest = np.inf
    for name, start, stop in sections(times):
        worst, where = gate.narrowest(table, vdd, start, stop, nets=OUTPUTS, kind="output")
        say(f"{name}: narrowest pulse {worst * 1e12:.1f} ps on {where}")
        narrowest = min(narrowest, worst)

    edge = edge_time(table, vdd, 1e-9)
    say(f"phases at the gate: {edge * 1e12:.1f} ps from 10 to 90 %")

    # A switch that did not take place leaves the figure without meaning, so it fails the run.
    for start, stop in checks["running"]:
        gate.expect_running(table, vdd, start, stop, nets=OUTPUTS, least=3)
    for start, stop in checks["low"]:
        gate.expect_low(table, vdd, start, stop, nets=OUTPUTS)
    for moments in checks["bypass"]:
        expect_reference(table, vdd, moments)
    say(f"every switch took place: {len(checks['running'])} running, {len(checks['low'])} closed "
        f"and {len(checks['bypass'])} bypass windows")

    say(f"pulse: {run_bench.cpu_s:.0f} s of CPU")
    measure.emit("min_pulse_ps", narrowest * 1e12)
    measure.emit("phase_edge_ps", edge * 1e12)
    measure.emit("cpu_s", run_bench.cpu_s)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"pulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
