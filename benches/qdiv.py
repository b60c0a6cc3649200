#!/usr/bin/env python3
# divider bench

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fujclk import measure  # noqa: E402
from fujclk.bench import Bench, BenchError, printed, say  # noqa: E402

PHASES = ("i", "q", "ib", "qb")
LANES = 4
CLOCK_HZ = 5.0e9
PERIOD = 2 / CLOCK_HZ
WINDOW = 4 * PERIOD
SWINGS = (0.3, 0.15)
RATIOS = (1.2, 1.1, 1.0)
PACKAGE = ROOT / "benches" / "package.spice"
DIV16_INPUT = ROOT / "benches" / "div16_input.spice"
OSCILLATOR = ROOT / "blocks" / "vco.spice"


def mismatch_sample(bench):
    return re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\b", bench.header.read_text()) is not None


def rising_edges(table, net, vdd, start):
    edges = measure.crossings(table["time"], table[net], vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise BenchError(f"{net} has fewer than three rising edges in the last {WINDOW * 1e9:.1f} ns")
    return edges


def phase_spacing(table, vdd):
    """Start and mask of the last window, and the four spacing errors of the phases in it.

    Every phase must divide by two over the window, or no spacing means anything."""
    start = table["time"][-1] - WINDOW - 0.25 * PERIOD
    window = table["time"] >= start
    for net in PHASES:
        if not measure.toggles(table["time"][window], table[net][window], PERIOD, vdd):
            raise BenchError(f"phase {net} does not divide by two at {CLOCK_HZ / 1e9:.2f} GHz")
    edges = {net: rising_edges(table, net, vdd, start) for net in PHASES}
    errors = measure.spacing_errors(edges, PERIOD)
    say("spacings from a quarter period: " + ", ".join(
        f"{first}-{second} {error * 1e12:+.2f} ps"
        for first, second, error in zip(PHASES, PHASES[1:] + PHASES[:1], errors)))
    return start, window, errors


def spacing(bench):
    """Phase spacing at the divider and at the lanes, and the 5 GHz duty cycle."""
    for name in ("phases.txt", "lanes.txt"):
        (bench.folder / name).unlink(missing_ok=True)
    bench.run_deck("qdiv.sp", includes=[PACKAGE, DIV16_INPUT])
    phases = bench.table("phases.txt", ["ckp", "ckn", *PHASES])
    lanes = bench.table("lanes.txt", [f"clk_{phase}{lane}" for phase in PHASES for lane in range(LANES)])

    # spacing at the divider, lanes and duty over the same window
    start, window, errors = phase_spacing(phases, bench.vdd)
    iq = max(abs(error) for error in errors)
    groups = [{phase: rising_edges(lanes, f"clk_{phase}{lane}", bench.vdd, start) for phase in PHASES}
              for lane in range(LANES)]
    duty = measure.duty_cycle(phases["time"][window], phases["ckp"][window], bench.vdd / 2)
    skew = measure.clock_skew(phases["time"][window], phases["ckp"][window], phases["ckn"][window],
                              bench.vdd / 2, 1 / CLOCK_HZ)
    lane_iq = measure.worst_spacing_error(groups, PERIOD)
    say(f"divider phases: worst spacing error {iq * 1e12:.2f} ps, lanes {lane_iq * 1e12:.2f} ps, "
        f"ckp {100 * duty:.2f} % high, ckn {skew * 1e12:+.2f} ps from half a period after ckp")
    return iq, lane_iq, duty, skew


def top_frequency(bench):
    log = bench.run_deck("qdiv_osc.sp", includes=[PACKAGE, OSCILLATOR])
    f_top = printed(log, "f_top_hz")
    swing = printed(log, "top_swing_v")
    if not 4.0e9 < f_top < 7.0e9:
        raise BenchError(f"the oscillator's top frequency reads {f_top / 1e9:.3f} GHz")
    say(f"oscillator at the top band, top tail code and 1.30 V: {f_top / 1e9:.4f} GHz, {swing:.3f} V a side")
    return f_top


def divides(bench, f_top, swing, ratio):
    """True when qdiv and div16's first stage divide a drive of ratio times f_top."""
    label = f"margin_{swing:g}_{ratio:g}"
    (bench.folder / "margin.txt").unlink(missing_ok=True)
    bench.run_deck("qdiv_margin.sp", label=label, includes=[PACKAGE],
                   params={"f_top": f_top, "ratio": ratio, "swing": swing})
    table = bench.table("margin.txt", [*PHASES, "c1z"])
    clock = ratio * f_top

    # last sixteen clock periods
    start = table["time"][-1] - 16 / clock
    window = table["time"] >= start
    time = table["time"][window]
    good = all(measure.toggles(time, table[net][window], 2 / clock, bench.vdd) for net in PHASES)
    good = good and measure.toggles(time, table["c1z"][window], 4 / clock, bench.vdd)
    if good:
        edges = {net: measure.crossings(time, table[net][window], bench.vdd / 2, "rise") for net in PHASES}
        good = measure.spacing_error(edges, 2 / clock) < 0.25 / clock
    say(f"{clock / 1e9:.3f} GHz ({ratio:g} times the top) at {swing:g} V a side: {'divides' if good else 'FAILS'}")
    return good


def margin(bench, f_top):
    """Highest multiple of the top frequency divided correctly at both swings."""
    # Step down from the highest ratio and stop at the first that divides. A divider that
    # divides a drive also divides the slower ones in this range, and the figure is the
    # least over the swings, so no swing runs above the ratio that another has reached.
    ceiling = RATIOS[0]
    for swing in SWINGS:
        results = []
        for ratio in (ratio for ratio in RATIOS if ratio <= ceiling):
            passed = divides(bench, f_top, swing, ratio)
            results.append((ratio, passed))
            if passed:
                break
        ceiling = measure.margin_ratio(results)
    return ceiling


def drive(bench):
    log = bench.run_deck("qdiv_drive.sp", includes=[PACKAGE])
    fb = max(printed(log, "rise_ps_fb_far"), printed(log, "fall_ps_fb_far"))
    cclk = max(printed(log, "rise_ps_cclk_far"), printed(log, "fall_ps_cclk_far"))
    latency = printed(log, "latency_ps")
    step = printed(log, "period_step_ps")
    period = printed(log, "fb_period_ns")
    if abs(period - 16 * PERIOD * 1e9) > 0.01:
        raise BenchError(f"fb runs with a period of {period:.3f} ns, not 32 clock periods")
    say(f"fb edge {fb:.1f} ps and cclk edge {cclk:.1f} ps (10 to 90 %) at the far end, "
        f"div16 latency {latency:.0f} ps, fb period steps by {step:.2f} ps")
    return fb, cclk, latency, step


def main():
    bench = Bench()
    sample = mismatch_sample(bench)
    say(f"divider bench at {bench.vdd} V, {'mismatch sample' if sample else 'nominal run'}")

    # spacing
    iq, lane_iq, duty, skew = spacing(bench)
    measure.emit("iq_error_ps", iq * 1e12)
    measure.emit("lane_iq_error_ps", lane_iq * 1e12)
    measure.emit("clock_duty_pct", 100 * duty)
    measure.emit("clock_skew_ps", skew * 1e12)

    # Skip margin and drive on a mismatch sample, because no row reads them there.
    if not sample:
        f_top = top_frequency(bench)
        measure.emit("f_top_ghz", f_top / 1e9)
        measure.emit("margin_ratio", margin(bench, f_top))
        fb, cclk, latency, step = drive(bench)
        measure.emit("fb_edge_ps", fb)
        measure.emit("cclk_edge_ps", cclk)
        measure.emit("div16_latency_ps", latency)
        measure.emit("fb_period_step_ps", step)
    say(f"all decks: {bench.cpu_s:.0f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
