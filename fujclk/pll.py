"""PLL runs for the loop and power benches"""

import os
import sys

import numpy as np

from fujclk import bench as runner
from fujclk import measure
from fujclk.bench import BenchError, say  # noqa: F401

ROOT = runner.ROOT
BENCHES = runner.BENCHES

F_REF = 156.25e6
T_REF = 1 / F_REF
N_DIV = 32
F_TARGET = F_REF * N_DIV
MAXSTEP = 5e-12
PRESET_RUN = 8e-9
DIV_RELEASE = 5e-9
TOP_WAVES = ["ref", "fb", "vtune", "zero", "ckp", "vdda", "vssa", "i_vdda", "i_vddd", "clk_i0"]


def starts_from_pd(process=None):
    """True where the whole IP must power up from pd at this process.

    With pd low at t = 0 the whole IP finds no operating point at the fast process, so there it
    starts in power-down. Elsewhere it starts from its operating point with pd low, because a
    power-up from pd left the whole deck 22 MHz low at the end of the tune run at typical.
    """
    return (os.environ.get("SIGNOFF_PROCESS", "") if process is None else process) == "ff"


class Bench(runner.Bench):
    """The shared bench runner with the assemblies above the leaf cells."""

    def __init__(self):
        super().__init__()
        self.from_pd = starts_from_pd(self.process)
        self.blocks = [ROOT / "blocks" / "vco.spice", ROOT / "blocks" / "fujclk.spice", BENCHES / "package.spice",
                       BENCHES / "qdiv_wire.spice"]


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


# oscillator alone at held codes
def oscillate(bench, label, band, tail, vtune, stop=12e-9):
    """Frequency and swing of the oscillator at fixed codes."""
    (bench.folder / "loop_vco.txt").unlink(missing_ok=True)
    bench.run_deck("loop_vco.sp", label, {"band": band, "tail": tail, "vtune": vtune, "stop": stop},
                   includes=bench.blocks)
    table = bench.table("loop_vco.txt", ["tank_p", "ckp"])
    time = table["time"]
    window = time > stop - 4e-9
    try:
        freq = measure.frequency(time[window], table["ckp"][window], bench.vdd / 2)
        swing = measure.amplitude(time[window], table["tank_p"][window])
    except measure.MeasureError as exc:
        raise BenchError(f"{label}: oscillator gave no clean cycles ({exc})") from exc
    if swing < 0.15:
        raise BenchError(f"{label}: the tank swings only {swing * 1000:.0f} mV per side, under the start-up flag")
    return {"ghz": freq / 1e9, "swing_v": swing}


def presets(bench, swing_max=0.45, fit=True):
    """Tail code, band and tuning voltage for 5.0 GHz, found as the sequencer would.

    The tail is trimmed first at the middle band (highest code below amp_high's 0.45 V), then
    the band nearest 5.0 GHz at the 0.85 V preset is found by bisection, then vtune by a secant
    step, and unless fit is False the tuning curve is fitted through three points around it.
    Each run lasts 8 ns, because the oscillator alone reads within 0.35 MHz and 0.5 mV of
    swing of a 12 ns run at every corner.
    """
    middle = 8
    tail = 7
    while True:
        point = oscillate(bench, f"preset_tail{tail}", middle, tail, 0.85, stop=PRESET_RUN)
        say(f"tail code {tail}: {point['swing_v'] * 1000:.0f} mV per side, {point['ghz']:.3f} GHz")
        if point["swing_v"] < swing_max or tail == 1:
            break
        tail -= 1

    # bisect the bands, starting from the trim's own run at the middle band
    def at_band(band):
        ghz = oscillate(bench, f"preset_band{band}", band, tail, 0.85, stop=PRESET_RUN)["ghz"]
        say(f"band {band}: {ghz:.4f} GHz at 0.85 V")
        return ghz

    seen = {middle: point["ghz"]}
    band = nearest_band(at_band, seen, F_TARGET / 1e9)

    # secant step to 5.0 GHz
    points = [(0.85, seen[band])]
    vtune_b = 0.85 + (0.15 if seen[band] < F_TARGET / 1e9 else -0.15)
    points.append((vtune_b, oscillate(bench, "preset_vtune_b", band, tail, vtune_b, stop=PRESET_RUN)["ghz"]))
    slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    if slope <= 0:
        raise BenchError(f"tuning slope is not positive in band {band}: {slope * 1000:.1f} MHz/V")
    vtune = 0.85 + (F_TARGET / 1e9 - points[0][1]) / slope
    if not 0.40 <= vtune <= 1.30:
        raise BenchError(f"5.0 GHz needs vtune {vtune:.3f} V, outside 0.40..1.30 V")
    if not fit:
        say(f"band {band}, tail {tail}: 5.0 GHz at {vtune:.3f} V by the secant step")
        return {"band": band, "tail": tail, "vtune": vtune}

    # fit the tuning curve around it
    points = [(vtune, oscillate(bench, "preset_fit0", band, tail, vtune, stop=PRESET_RUN)["ghz"])]
    for side in (-0.15, 0.15):
        volts = min(max(vtune + side, 0.40), 1.30)
        point = oscillate(bench, f"preset_fit{len(points)}", band, tail, volts, stop=PRESET_RUN)
        points.append((volts, point["ghz"]))
    curve = fit_tuning(points, vtune)
    say(f"band {band}, tail {tail}: 5.0 GHz at {vtune:.3f} V ({points[0][1]:.4f} GHz there), "
        f"Kvco {curve['kvco'] / 1e6:.0f} MHz/V")
    return {"band": band, "tail": tail, "vtune": vtune, **curve}


def nearest_band(at_band, seen, target_ghz, bands=16):
    """Band whose frequency is nearest the target, by bisection over the band codes.

    A higher code is a lower frequency. at_band(band) runs one band and returns its GHz, and
    seen holds the bands already run (band: GHz), which are not run again and gain the new runs.
    """
    low, high = 0, bands - 1
    while high - low > 1:
        band = (low + high + 1) // 2
        if band not in seen:
            seen[band] = at_band(band)
        if seen[band] > target_ghz:
            low = band
        else:
            high = band
    for band in (low, high):
        if band not in seen:
            seen[band] = at_band(band)
    return min((low, high), key=lambda b: abs(seen[b] - target_ghz))


def fit_tuning(points, centre):
    """Quadratic through three (vtune, GHz) points, as f, slope and curvature at centre."""
    volts = np.array([point[0] for point in points]) - centre
    freqs = np.array([point[1] for point in points]) * 1e9
    if len(set(np.round(volts, 6))) != 3:
        raise BenchError("the tuning fit needs three distinct tuning voltages")
    curve, slope, value = np.polyfit(volts, freqs, 2)
    return {"fcentre": float(value), "vcentre": centre, "kvco": float(slope), "kcurve": float(curve)}


def vtune_capacitance(bench, band, tail, vtune):
    """Small-signal capacitance of the oscillator's tuning pin, in F."""
    log = bench.run_deck("loop_vtune_cap.sp", "vtune_cap", {"band": band, "tail": tail, "vtune": vtune},
                         includes=bench.blocks)
    value = runner.printed(log, "vtune_cap_f")
    if not 0 < value < 1e-9:
        raise BenchError(f"the tuning pin reads {value:.3e} F")
    return value


# whole IP
def run_top(bench, label, preset, vtune_start, vtune_zero, lanes="gated", **values):
    """Run the whole IP deck; return its log and waves.

    With cycles above zero the deck places the reference itself and runs that many closed
    cycles, otherwise it runs open to tune_stop.
    """
    if lanes not in ("gated", "sampled"):
        raise BenchError(f"no lane loads called {lanes!r}")
    params = {"band": preset["band"], "tail": preset["tail"], "vtune_start": vtune_start,
              "vtune_zero": vtune_zero, "div_release": DIV_RELEASE, "maxstep": MAXSTEP,
              "pd_start": bench.vdd if bench.from_pd else 0, **values}
    includes = bench.blocks + [BENCHES / f"top_lanes_{lanes}.sp"]
    if bench.from_pd:
        includes.append(BENCHES / "top_from_pd.sp")
    (bench.folder / "top.txt").unlink(missing_ok=True)
    log = bench.run_deck("top.sp", label, params, includes=includes)
    table = bench.table("top.txt", TOP_WAVES)
    (bench.folder / "top.txt").replace(bench.folder / f"{label}.txt")
    return log, table


def placed(log):
    """Timing that a closed run of the whole deck placed for itself, with the fb rise it aimed at."""
    start = {name: runner.printed(log, name) for name in ("first_fb", "ref_lag", "close", "ref_start")}
    if not start["close"] < min(start["first_fb"], start["ref_start"]):
        raise BenchError("the whole deck placed its reference out of order: " +
                         ", ".join(f"{name} {value:.4e}" for name, value in start.items()))
    return start


def first_rise(table, vdd, after=DIV_RELEASE):
    """First fall of fb after the divider release and the rise that follows it."""
    time = table["time"]
    later = time > after
    falls = measure.crossings(time[later], table["fb"][later], vdd / 2, "fall")
    rises = measure.crossings(time[later], table["fb"][later], vdd / 2, "rise")
    if falls.size == 0 or not np.any(rises > falls[0]):
        raise BenchError("fb neither fell nor rose again after the divider release")
    return float(falls[0]), float(rises[rises > falls[0]][0])


def settling(bench, fitted, vtune_cap, close, ref_delay, stop):
    """Settle the detector, pump, filter and bias on transistors around the fitted oscillator."""
    params = {"fcentre": fitted["fcentre"], "vcentre": fitted["vcentre"], "kvco": fitted["kvco"],
              "kcurve": fitted["kcurve"], "latency": fitted["latency"], "fb_edge": fitted["edge"],
              "vtune_cap": vtune_cap, "vtune_start": fitted["vtune"], "div_release": DIV_RELEASE,
              "close": close, "ref_delay": ref_delay, "stop": stop}
    (bench.folder / "loop_settle.txt").unlink(missing_ok=True)
    bench.run_deck("loop_settle.sp", "loop_settle", params,
                   includes=[BENCHES / "package.spice", ROOT / "model" / "osc_div.spice"])
    return bench.table("loop_settle.txt", ["ref", "fb", "vtune"])


# figures from waves
def phase_trace(table, vdd, start, least=12):
    """Reference edges after the detector's release, their phase errors, and the feedback edges."""
    ref = measure.crossings(table["time"], table["ref"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["fb"], vdd / 2, "rise")
    ref = ref[ref > start]
    fb = fb[fb > start - T_REF / 2]
    if ref.size < least or fb.size < least:
        raise BenchError(f"too few edges after the detector release ({ref.size} reference, {fb.size} feedback)")
    return ref, measure.phase_errors(ref, fb), fb


def cycles_between(clock_edges, fb_edges):
    """Oscillator edges in each feedback period."""
    if fb_edges.size < 2:
        raise BenchError("fewer than two feedback edges")
    return np.diff(np.searchsorted(clock_edges, fb_edges))


def stats_last(errors, count=10):
    if errors.size < count:
        raise BenchError(f"fewer than {count} reference cycles")
    return float(np.max(np.abs(errors[-count:])))


def rise_times(time, wave, low, high):
    """Time from low to high of every whole rising edge."""
    starts = measure.crossings(time, wave, low, "rise")
    ends = measure.crossings(time, wave, high, "rise")
    falls = measure.crossings(time, wave, low, "fall")
    widths = []
    for start in starts:
        after = ends[ends > start]
        if after.size == 0:
            continue
        # skip a runt that falls back below low before it reaches high
        if np.any((falls > start) & (falls < after[0])):
            continue
        widths.append(after[0] - start)
    if not widths:
        raise BenchError(f"no whole rising edge from {low:.3f} V to {high:.3f} V")
    return np.array(widths)


def peak_to_peak(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise BenchError("too few points in the ripple window")
    return float(np.ptp(wave[window]))


def window_mean(time, wave, start, stop):
    """Time average of the wave from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))


def pulse_steps(time, wave, edges, errors, settle=2e-9, margin=0.5e-9, span=0.4e-9):
    """Step of the wave across each detector pulse, from before it starts to after reset.

    A pulse starts at the earlier of the two edges, so the step is taken from the mean over
    `span` ending |error| and 0.5 ns ahead of the reference edge to the mean over `span`
    starting 2 ns after it, because at ss_1v71_125C the pump acts 0.7 to 1.1 ns after the
    reference edge. The means remove the 10 GHz ripple of up to 20 mV peak to peak that the
    tank leaves on vtune. C2 still drifts towards C1 with the filter's 12 ns, so the drift
    measured between pulses is taken off each step.
    """
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.size == 0 or edges.size != errors.size:
        raise BenchError("edges and errors must be equal, one or more")
    before = edges - np.abs(errors) - margin
    after = edges + settle
    if before[0] - span < time[0] or after[-1] + span > time[-1]:
        raise BenchError("a detector pulse lies outside the simulated time")
    opening = np.array([window_mean(time, wave, start - span, start) for start in before])
    closing = np.array([window_mean(time, wave, stop, stop + span) for stop in after])
    steps = closing - opening
    if edges.size < 2:
        return steps

    # take off the drift between pulses, from the quiet stretch after each pulse
    quiet = (opening[1:] - closing[:-1]) / ((before[1:] - span / 2) - (after[:-1] + span / 2))
    quiet = np.append(quiet, quiet[-1])
    return steps - quiet * ((after + span / 2) - (before - span / 2))


def samples_before(time, wave, edges, lead=0.5e-9):
    """The wave just ahead of each edge, before the detector acts on it."""
    when = np.asarray(edges) - lead
    if when.size == 0 or when[0] < time[0] or when[-1] > time[-1]:
        raise BenchError("edges outside the simulated time")
    return np.interp(when, time, wave)


def correction_sign(errors, steps):
    """1 when vtune steps against the phase error at the detector's pulses, -1 when with it.

    A late reference (positive error) must step vtune down.
    """
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if errors.size != steps.size or errors.size == 0:
        raise BenchError("errors and vtune steps must be equal, one or more")
    work = float(np.sum(errors * steps))
    if work == 0 or not np.isfinite(work):
        raise BenchError("vtune did not step, so the correction has no sign")
    return 1.0 if work < 0 else -1.0


def model_error_pct(transistor, model, start_error):
    """Largest difference of the model's cycle errors from the transistors', in % of the start."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.size == 0 or model.size < transistor.size:
        raise BenchError(f"the model gave {model.size} cycles for {transistor.size} of the transistors")
    if not np.all(np.isfinite(model)):
        raise BenchError("the model's phase errors hold nan or inf")
    if abs(start_error) < 1e-12:
        raise BenchError(f"start error {start_error * 1e12:.2f} ps is too small to scale the difference")
    return 100 * float(np.max(np.abs(model[:transistor.size] - transistor))) / abs(start_error)


def supply_power(time, current, vdd, start, stop):
    """Power drawn from a supply source over start to stop, in W (the source's current is negative)."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 100:
        raise BenchError(f"{np.count_nonzero(window)} points between {start:.3e} and {stop:.3e} s")
    return -window_mean(time, current, start, stop) * vdd
