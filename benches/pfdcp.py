#!/usr/bin/env python3
"""Detector and pump bench"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fujclk import measure  # noqa: E402
from fujclk.bench import Bench, BenchError, printed, say  # noqa: E402

F_REF = 156.25e6
N_DIV = 32
F_TARGET = F_REF * N_DIV
SWING_HIGH = 0.45
SWING_OK = 0.15
WINDOW_LOW, WINDOW_HIGH = 0.40, 1.30
VCO = ROOT / "blocks" / "vco.spice"

# timing of the oscillator decks
SCAN_START = 4e-9
TAIL_STEP = 3e-9
BAND_STEP = 2.5e-9
TUNE_START = 6e-9
DIV_RELEASE = 1e-9
TUNE_FIRST = 4e-9
TUNE_STEP = 3.5e-9

# band scan around the band that the trim run predicts
# 1/f^2 grows by 1.32 to 1.52 % of band 8's value for each band code at the three corners.
TRIM_BAND = 8
BAND_SLOPE = 0.0142
BAND_REACH = 1

# closed loop in lock
LOCK_CYCLES = 23
COUNTED_CYCLES = 20


# measurements
def windows(start, step, count, settle):
    """The settled part of each step of a scan, as (from, to) pairs."""
    if settle <= 0 or settle >= step:
        raise BenchError(f"settling time {settle:.3e} s must lie inside the step of {step:.3e} s")
    return [(start + (index + 1) * step - settle, start + (index + 1) * step - 0.05e-9) for index in range(count)]


def tuning_curve(points):
    """Coefficients of the quadratic through three (V, Hz) points, highest power first."""
    if len(points) != 3:
        raise BenchError(f"the tuning fit needs three points, not {len(points)}")
    volts = np.array([point[0] for point in points], dtype=float)
    freqs = np.array([point[1] for point in points], dtype=float)
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(freqs)):
        raise BenchError("a tuning point is not a number")
    if len(set(np.round(volts, 6))) != 3:
        raise BenchError("the tuning fit needs three distinct tuning voltages")
    return np.polyfit(volts, freqs, 2)


def tuning_fit(points, target=F_TARGET):
    """Tuning voltage for target and the slope there, from a quadratic through three (V, Hz) points."""
    curve, slope, value = tuning_curve(points)
    volts = np.array([point[0] for point in points], dtype=float)
    roots = np.roots([curve, slope, value - target])
    roots = roots[np.isreal(roots)].real
    inside = roots[(roots >= volts.min() - 0.2) & (roots <= volts.max() + 0.2)]
    if inside.size == 0:
        raise BenchError(f"{target / 1e9:.3f} GHz lies outside the measured tuning curve")
    vlock = float(inside[np.argmin(np.abs(inside - volts.mean()))])
    kvco = float(2 * curve * vlock + slope)
    if kvco <= 0:
        raise BenchError(f"tuning slope is not positive at {vlock:.3f} V: {kvco / 1e6:.1f} MHz/V")
    return vlock, kvco


def even_frequency(time, wave, level):
    """Mean frequency over the largest even number of whole periods.

    qdiv loads its clock differently on alternate cycles, so an odd count of periods is biased.
    """
    edges = measure.crossings(time, wave, level, "rise")
    count = edges.size - 1
    count -= count % 2
    if count < 2:
        raise BenchError(f"fewer than two whole periods cross {level}")
    return count / (edges[-1] - edges[-1 - count])


def rise_times(time, wave, vdd):
    """10 to 90 % time of every complete rising edge."""
    low = measure.crossings(time, wave, 0.1 * vdd, "rise")
    high = measure.crossings(time, wave, 0.9 * vdd, "rise")
    times = []
    for start in low:
        later = high[high > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise BenchError("no complete rising edge")
    return np.array(times)


def tone_amplitude(time, wave, freq, start, cycles):
    """Peak amplitude of the component at freq over whole cycles from start, with the linear trend removed."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise BenchError("time and wave differ in shape")
    if not np.all(np.isfinite(wave)) or not np.all(np.diff(time) > 0):
        raise BenchError("the trace is not finite or not in time order")
    stop = start + cycles / freq
    if time[0] > start or time[-1] < stop - 1e-15:
        raise BenchError(f"the trace does not cover {start:.4e} to {stop:.4e} s")
    count = 64 * cycles
    grid = start + np.arange(count) * (stop - start) / count
    values = np.interp(grid, time, wave)
    values = values - np.polyval(np.polyfit(grid, values, 1), grid)
    phasor = np.sum(values * np.exp(-2j * np.pi * freq * grid)) * 2 / count
    return float(abs(phasor))


def spur_dbc(kvco, amplitude, freq=F_REF):
    """Sideband of a carrier modulated by a tone of amplitude (V) through kvco (Hz/V), in dBc."""
    if kvco <= 0 or amplitude <= 0:
        raise BenchError(f"spur needs a positive gain and ripple, not {kvco:.3e} and {amplitude:.3e}")
    return float(20 * np.log10(kvco * amplitude / (2 * freq)))


def overlaps(time, up, dn, vdd, start):
    """Width of the shorter of up and dn in each reference cycle after start, in s."""
    half = vdd / 2
    up_rise = measure.crossings(time, up, half, "rise")
    up_fall = measure.crossings(time, up, half, "fall")
    dn_rise = measure.crossings(time, dn, half, "rise")
    dn_fall = measure.crossings(time, dn, half, "fall")
    widths = []
    for rise in up_rise[up_rise > start]:
        up_end = up_fall[up_fall > rise]
        dn_start = dn_rise[np.abs(dn_rise - rise) < 0.5 / F_REF]
        if up_end.size == 0 or dn_start.size == 0:
            continue
        dn_end = dn_fall[dn_fall > dn_start[0]]
        if dn_end.size == 0:
            continue
        widths.append(min(up_end[0] - rise, dn_end[0] - dn_start[0]))
    if len(widths) < 2:
        raise BenchError("fewer than two reference cycles with both up and dn pulses")
    return np.array(widths)


def predicted_band(freq, band=TRIM_BAND, slope=BAND_SLOPE):
    """Band code, as a real number, at which a band of freq would reach 5.0 GHz, from 1/f^2 linear in the code."""
    if not np.isfinite(freq) or freq <= 0:
        raise BenchError(f"no band prediction from a frequency of {freq!r}")
    return band + ((freq / F_TARGET) ** 2 - 1) / slope


def band_window(predicted, reach=BAND_REACH):
    """Top code and count of a downward scan that covers the predicted band with reach codes on each side."""
    if not np.isfinite(predicted):
        raise BenchError("the predicted band is not a number")
    count = 2 * reach + 1
    top = int(round(predicted)) + reach
    top = min(max(top, count - 1), 15)
    return top, count


def nearest_band(freqs, shift=0.0):
    """Band whose frequency, moved by shift, lies nearest 5.0 GHz."""
    if not freqs:
        raise BenchError("no band was measured")
    return min(freqs, key=lambda band: (abs(freqs[band] + shift - F_TARGET), band))


def inside_window(band, freqs):
    """True unless band lies on an edge of the scanned codes that is not an end of the range."""
    return (band != min(freqs) or band == 0) and (band != max(freqs) or band == 15)


def pump_currents(log):
    """Up and dn currents and their mismatch, as the lock deck printed them."""
    return {name: printed(log, name) for name in ("icp_up_ua", "icp_dn_ua", "mismatch_lock_pct")}


# oscillator runs
def oscillator(bench, label, params):
    bench.run_deck("pfdcp_osc.sp", label, params, includes=[VCO])
    return bench.table("pfdcp_osc.txt", ["tank_p", "ckp"])


def trim_tail(bench):
    """Highest tail code whose swing stays under amp_high's trip at band 8 and 0.85 V, and its frequency there."""
    table = oscillator(bench, "pfdcp_tail", {"mode": 1, "band": TRIM_BAND, "tail": 7, "count": 7, "vlock": 0.85,
                                             "start": SCAN_START, "tail_step": TAIL_STEP})
    chosen = None
    for index, (begin, end) in enumerate(windows(SCAN_START, TAIL_STEP, 7, 1.2e-9)):
        code = 7 - index
        part = (table["time"] >= begin) & (table["time"] <= end)
        swing = measure.amplitude(table["time"][part], table["tank_p"][part])
        say(f"tail code {code}: {swing * 1e3:.0f} mV per side")
        if chosen is None and (swing < SWING_HIGH or code == 1):
            freq = measure.frequency(table["time"][part], table["ckp"][part], bench.vdd / 2)
            chosen = (code, swing, freq)
    code, swing, freq = chosen
    if swing < SWING_OK:
        raise BenchError(f"tail code {code} swings {swing * 1e3:.0f} mV per side, under the start-up flag")
    say(f"band {TRIM_BAND} at tail code {code}: {freq / 1e9:.4f} GHz")
    return code, freq


def scan_bands(bench, tail, top, count):
    """Frequency of bands top down to top - count + 1 at 0.85 V, from one run that steps the band code."""
    table = oscillator(bench, "pfdcp_band", {"mode": 2, "band": top, "tail": tail, "count": count, "vlock": 0.85,
                                             "start": SCAN_START, "band_step": BAND_STEP})
    freqs = {}
    for index, (begin, end) in enumerate(windows(SCAN_START, BAND_STEP, count, 1.2e-9)):
        band = top - index
        part = (table["time"] >= begin) & (table["time"] <= end)
        try:
            freqs[band] = measure.frequency(table["time"][part], table["ckp"][part], bench.vdd / 2)
        except measure.MeasureError as exc:
            raise BenchError(f"band {band}: no clean cycles ({exc})") from exc
        say(f"band {band}: {freqs[band] / 1e9:.4f} GHz")
    return freqs


def tune(bench, band, tail, f_preset):
    """Tuning voltage for 5.0 GHz, the gain there, fb's edge and the frequency at 0.85 V."""
    guess = 0.85 + (F_TARGET - f_preset) / 275e6
    guess = min(max(guess, WINDOW_LOW + 0.1), WINDOW_HIGH - 0.1)
    levels = (guess - 0.1, guess, guess + 0.1)
    params = {"band": band, "tail": tail, "vtune_a": levels[0], "vtune_b": levels[1], "vtune_c": levels[2],
              "start": TUNE_START, "release": DIV_RELEASE, "first": TUNE_FIRST, "step": TUNE_STEP}
    bench.run_deck("pfdcp_tune.sp", "pfdcp_tune", params, includes=[VCO])
    table = bench.table("pfdcp_tune.txt", ["ckp", "fb"])
    spans = windows(TUNE_START, TUNE_FIRST, 1, 2e-9) + windows(TUNE_START + TUNE_FIRST, TUNE_STEP, 2, 2e-9)
    points = []
    for volts, (begin, end) in zip(levels, spans):
        part = (table["time"] >= begin) & (table["time"] <= end)
        try:
            freq = even_frequency(table["time"][part], table["ckp"][part], bench.vdd / 2)
        except (BenchError, measure.MeasureError) as exc:
            raise BenchError(f"{volts:.3f} V: no clean cycles ({exc})") from exc
        say(f"band {band}, {volts:.3f} V: {freq / 1e9:.4f} GHz")
        points.append((volts, freq))
    vlock, kvco = tuning_fit(points)
    if not WINDOW_LOW <= vlock <= WINDOW_HIGH:
        raise BenchError(f"5.0 GHz needs vtune {vlock:.3f} V, outside the tuning window")
    after = table["time"] > TUNE_START
    edges = rise_times(table["time"][after], table["fb"][after], bench.vdd)
    return vlock, kvco, float(edges.max()), float(np.polyval(tuning_curve(points), 0.85))


def pin_capacitance(bench, band, tail, vlock):
    log = bench.run_deck("pfdcp_osc.sp", "pfdcp_pin", {"mode": 4, "band": band, "tail": tail, "vlock": vlock},
                         includes=[VCO])
    return printed(log, "vtune_cap_f")


def main():
    try:
        bench = Bench()
        say(f"pfdcp bench at {bench.corner}")

        # trim the tail, then scan the bands around the one the trim run predicts
        tail, f_trim = trim_tail(bench)
        predicted = predicted_band(f_trim)
        top, count = band_window(predicted)
        say(f"5.0 GHz predicted near band {predicted:.1f}, scanning bands {top} to {top - count + 1}")
        freqs = scan_bands(bench, tail, top, count)
        band = nearest_band(freqs)
        vlock, kvco, fb_edge, f_held = tune(bench, band, tail, freqs[band])

        # correct the scan by the held band's own reading, and retune if another band is nearer
        # The scan reads low because the bank and its bias have not settled within a step.
        shift = f_held - freqs[band]
        say(f"band {band} held reads {shift / 1e6:.1f} MHz above its scan")
        nearer = nearest_band(freqs, shift)
        while not inside_window(nearer, freqs):
            say(f"band {nearer} lies on the edge of the scan, scanning around it")
            freqs.update(scan_bands(bench, tail, *band_window(nearer)))
            nearer = nearest_band(freqs, shift)
        if nearer != band:
            band = nearer
            vlock, kvco, fb_edge, f_held = tune(bench, band, tail, freqs[band] + shift)
        cvar = pin_capacitance(bench, band, tail, vlock)
        say(f"band {band}, tail {tail}: 5.0 GHz at {vlock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
            f"fb edge {fb_edge * 1e12:.0f} ps, tuning pin {cvar * 1e12:.3f} pF")
        if not 0.1e-12 < cvar < 10e-12:
            raise BenchError(f"tuning-pin capacitance of {cvar * 1e12:.3f} pF is not plausible")

        # run the pump at the lock point, then the closed loop
        params = {"kvco": kvco, "vlock": vlock, "cvar": cvar, "fb_edge": fb_edge, "cycles": LOCK_CYCLES}
        log = bench.run_deck("pfdcp.sp", "pfdcp_lock", params)
        pump = pump_currents(log)
        table = bench.table("pfdcp.txt", ["vtune", "up", "dn", "ref", "fb", "late"])

        # take the ripple over the last counted cycles, aligned to the reference
        start = 2e-9 + (LOCK_CYCLES - COUNTED_CYCLES - 1) / F_REF
        ripple = tone_amplitude(table["time"], table["vtune"], F_REF, start, COUNTED_CYCLES)
        spur = spur_dbc(kvco, ripple)
        pulses = overlaps(table["time"], table["up"], table["dn"], bench.vdd, start)
        ref = measure.crossings(table["time"], table["ref"], bench.vdd / 2, "rise")
        fb = measure.crossings(table["time"], table["fb"], bench.vdd / 2, "rise")
        errors = measure.phase_errors(ref[ref > start], fb)
        late = table["late"][table["time"] > start]
        say(f"vtune ripple at the reference: {ripple * 1e6:.2f} uV peak")

        measure.emit("spur_dbc", spur)
        measure.emit("vtune_ripple_uv", ripple * 1e6)
        measure.emit("kvco_mhz_per_v", kvco / 1e6)
        measure.emit("vlock_v", vlock)
        measure.emit("vtune_cap_pf", cvar * 1e12)
        measure.emit("fb_edge_ps", fb_edge * 1e12)
        measure.emit("icp_up_ua", pump["icp_up_ua"])
        measure.emit("icp_dn_ua", pump["icp_dn_ua"])
        measure.emit("mismatch_lock_pct", pump["mismatch_lock_pct"])
        measure.emit("reset_pulse_ps", float(pulses.min()) * 1e12)
        measure.emit("phase_error_ps", float(np.mean(errors)) * 1e12)
        measure.emit("late_in_lock_v", float(late.max()))
        measure.emit("band", band)
        measure.emit("tail", tail)
        measure.emit("cpu_s", bench.cpu_s)
    except (BenchError, measure.MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
