#!/usr/bin/env python3
"""VCO bench"""

import csv
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fujclk import measure  # noqa: E402
from fujclk.bench import Bench, BenchError, printed, say  # noqa: E402
from fujclk.netlist import mosfets, subcircuits  # noqa: E402

WINDOW = (0.40, 1.30)
PRESET = 0.85
TUNE_POINTS = [round(0.40 + 0.1 * k, 2) for k in range(10)]
TARGET_GHZ = 5.0
COVER_GHZ = (4.85, 5.03)
COUNT_MHZ = 12.5
AMP_OK = 0.15
AMP_HIGH = 0.45
MIDDLE_BAND = 7
TOP_CODE = 7
TEMPERATURES = (-40, 125)
L_DIFF = 1.2e-9
# Runs that can settle far below the trimmed swing start from the small kick, because a swing
# started above its own level near the start-up code decays slowly. The others get a kick in
# proportion to the swing measured at their code. It starts the tank at about 60 % of that swing,
# and a larger share overshoots at ff_1v89_m40C and settles over 2 ns.
KICK_SMALL = 3e-3
KICK_PER_V = 18.5e-3
# run length and settled window in ns
TRIMMED_RUN = (1.8, 0.8)
SWING_RUN = (2.6, 1.0)
LONG_RUN = (3.0, 1.2)
STRESS_RUN = (3.0, 1.5)
MEASURE_NS = TRIMMED_RUN[1]
TRACES = ["tank_p", "tank_n", "tail", "tail_top"]
CELLS = {"vco_core", "cap_bank", "tail_dac", "peak_det", "vco_buf", "tank_coil", "tail_coil"}


# netlist reading
def top_instances():
    """The oscillator instance of benches/vco.sp, as subcircuits() splits it."""
    text = (ROOT / "benches" / "vco.sp").read_text()
    found = re.search(r"(?m)^xvco\s.*(?:\n\+.*)*", text)
    if not found:
        raise BenchError("benches/vco.sp has no xvco instance")
    return [re.sub(r"\n\+", " ", found[0]).split()]


# sweep arguments
def spacing(values):
    """(first, count, stride) of evenly spaced values, as the deck's sweep takes them."""
    values = list(values)
    if not values:
        raise BenchError("a sweep needs at least one value")
    if len(values) == 1:
        return values[0], 1, 1
    stride = values[1] - values[0]
    for before, after in zip(values, values[1:]):
        if stride <= 0 or not math.isclose(after - before, stride, rel_tol=1e-6, abs_tol=1e-9):
            raise BenchError(f"sweep values are not evenly spaced and rising: {values}")
    return values[0], len(values), stride


def groups(values):
    """Split whole numbers into runs of consecutive values."""
    result = []
    for value in sorted(set(values)):
        if result and value == result[-1][-1] + 1:
            result[-1].append(value)
        else:
            result.append([value])
    return result


def read_named(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, keyed by node name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: not a number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: holds nan or inf")
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: no rising time column first")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    return table


def sweep(bench, label, bands, codes, vtunes, kick, run=TRIMMED_RUN, probe=(), **params):
    """Run one deck over band x code x vtune (both temperatures when drift is set); one table a point."""
    band_first, band_count, band_stride = spacing(bands)
    code_first, code_count, code_stride = spacing(codes)
    if code_stride != 1:
        raise BenchError(f"tail codes must be consecutive: {codes}")
    vtune_first, vtune_count, vtune_stride = spacing(vtunes)
    heats = 2 if params.get("drift") else 1
    total = heats * band_count * code_count * vtune_count
    for stale in bench.folder.glob("vco_*.dat"):
        stale.unlink()
    lines = []
    if probe:
        lines = [".save " + " ".join(f"v({node})" for node in probe)]
    log = bench.run_deck("vco.sp", label=label, lines=lines, params={
        "band_first": band_first, "band_count": band_count, "band_stride": band_stride,
        "code_first": code_first, "code_count": code_count,
        "vtune_first": vtune_first, "vtune_count": vtune_count, "vtune_stride": vtune_stride,
        "stop": f"{run[0] + 0.002:.3f}n", "kick": kick, "probe": int(bool(probe)), **params})
    if round(printed(log, "points")) != total:
        raise BenchError(f"{label}: the deck ran a different number of points than {total}")
    tables = []
    for index in range(total):
        path = bench.folder / f"vco_{index}.dat"
        tables.append(read_named(path) if probe else bench.table(path.name, TRACES))
    return tables


# measurements
def settled(table, window_ns=MEASURE_NS):
    """Samples of the last window_ns of a run."""
    time = table["time"]
    if time[-1] - time[0] < window_ns * 1e-9:
        raise BenchError(f"the run is shorter than the {window_ns} ns window")
    return time >= time[-1] - window_ns * 1e-9


def oscillation(table, need_frequency=True, window_ns=MEASURE_NS):
    """Frequency in GHz, amplitude per side in V and core current in mA over the last window."""
    keep = settled(table, window_ns)
    time = table["time"][keep]
    amp = measure.amplitude(time, table["tank_p"][keep])
    current = float(np.mean(table["tail"][keep])) * 1e3
    if not need_frequency and amp < 0.02:
        return math.nan, amp, current
    diff = table["tank_p"][keep] - table["tank_n"][keep]
    return measure.frequency(time, diff, 0.0) / 1e9, amp, current


def oxide(table, devices, window_ns=MEASURE_NS):
    """Largest gate voltage against source, drain or body over the last window, and where."""
    keep = settled(table, window_ns)

    def wave(node):
        if node == "0":
            return np.zeros(keep.sum())
        if node not in table:
            raise BenchError(f"no trace of node {node}")
        return table[node][keep]
    worst, where = 0.0, ""
    for name, drain, gate, source, body in devices:
        for other, label in ((source, "gs"), (drain, "gd"), (body, "gb")):
            value = float(np.max(np.abs(wave(gate) - wave(other))))
            if value > worst:
                worst, where = value, f"{name} V{label}"
    return worst, where


def crossing(points, target):
    """vtune at which a rising tuning curve first reaches target, or None."""
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= target <= f1 and f1 > f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def slopes(points):
    """Kvco in MHz/V at the middle of each segment of a tuning curve."""
    if any(v1 <= v0 for (v0, _), (v1, _) in zip(points, points[1:])):
        raise BenchError("tuning points must rise in vtune")
    return [((v0 + v1) / 2, (f1 - f0) / (v1 - v0) * 1e3) for (v0, f0), (v1, f1) in zip(points, points[1:])]


def trim(amps):
    """Start-up code (first to reach AMP_OK) and trimmed code (last before one above AMP_HIGH)."""
    codes = sorted(amps)
    starts = [code for code in codes if amps[code] >= AMP_OK]
    if not starts:
        raise BenchError("no tail code reaches the start-up amplitude")
    start = starts[0]
    for code in codes:
        if code >= start and amps[code] > AMP_HIGH:
            return start, max(code - 1, start)
    return start, codes[-1]


def budget(near, step, drift, back_shift):
    """Spare of the band-choice budget in MHz."""
    return 0.45 * min(near) - 1.3 * (step / 2 + COUNT_MHZ) - abs(drift) - abs(back_shift)


def load_margin(high):
    """Extra load per side in fF that would pull the top band (GHz) under the coverage."""
    c_diff = 1 / ((2 * math.pi * high * 1e9) ** 2 * L_DIFF)
    return 4 * c_diff * (high - COVER_GHZ[1]) / high * 1e15


def main():
    bench = Bench()
    cells = subcircuits(bench.netlist.read_text())
    missing = CELLS - set(cells)
    if missing:
        raise BenchError(f"{', '.join(sorted(missing))} not in the netlist, "
                         "and the vco bench runs the whole oscillator assembly")
    cells |= subcircuits((ROOT / "blocks" / "vco.spice").read_text())
    say(f"vco bench at {bench.corner}, {bench.vdd} V")

    # measure swing and current at every tail code
    codes = list(range(1, TOP_CODE + 1))
    tables = sweep(bench, "amplitude", [MIDDLE_BAND], codes, [PRESET], KICK_SMALL, LONG_RUN)
    amps, currents = {}, {}
    for code, table in zip(codes, tables):
        frequency, amps[code], currents[code] = oscillation(table, False, LONG_RUN[1])
        say(f"code {code}: {amps[code] * 1e3:.0f} mV per side, {currents[code]:.2f} mA, {frequency:.3f} GHz")
    start_code, trim_code = trim(amps)
    say(f"start-up at code {start_code}, trimmed to code {trim_code}")
    kick = KICK_PER_V * amps[trim_code]

    # run every band at both ends of the window
    bands = list(range(16))
    tuning = {}
    tables = sweep(bench, "tuning", bands, [trim_code], list(WINDOW), kick)
    for (band, vtune), table in zip([(band, vtune) for band in bands for vtune in WINDOW], tables):
        tuning[band, vtune] = oscillation(table)[0]
        say(f"band {band}: {tuning[band, vtune]:.3f} GHz at {vtune:.2f} V")

    # print the band figures now
    # A band plan out of order can stop a later step, and the overlap must still reach its row.
    ends = [(tuning[band, WINDOW[0]], tuning[band, WINDOW[1]]) for band in bands]
    high = max(max(pair) for pair in ends)
    measure.emit("band_low_ghz", min(min(pair) for pair in ends))
    measure.emit("band_high_ghz", high)
    measure.emit("overlap_pct", measure.band_overlap_pct(ends))

    # find the band nearest 5 GHz at the preset
    # A straight line between the ends ranks the bands, and the simulated preset decides.
    def preset_points(chosen):
        for block in groups(band for band in chosen if (band, PRESET) not in tuning):
            tables = sweep(bench, f"preset{block[0]}", block, [trim_code], [PRESET], kick)
            for band, table in zip(block, tables):
                tuning[band, PRESET] = oscillation(table)[0]
                say(f"band {band}: {tuning[band, PRESET]:.3f} GHz at {PRESET:.2f} V")

    share = (PRESET - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    guess = {band: tuning[band, WINDOW[0]] + share * (tuning[band, WINDOW[1]] - tuning[band, WINDOW[0]])
             for band in bands}
    band_5g = min(bands, key=lambda band: abs(guess[band] - TARGET_GHZ))
    while True:
        preset_points([band for band in (band_5g - 1, band_5g, band_5g + 1) if 0 <= band < 16])
        nearest = min((band for band in bands if (band, PRESET) in tuning),
                      key=lambda band: abs(tuning[band, PRESET] - TARGET_GHZ))
        if nearest == band_5g:
            break
        band_5g = nearest

    # sweep vtune in that band, reusing its window ends
    inner = [vtune for vtune in TUNE_POINTS if vtune not in WINDOW]
    tables = sweep(bench, "kvco", [band_5g], [trim_code], inner, kick)
    found = {vtune: oscillation(table)[0] for vtune, table in zip(inner, tables)}
    curve = [(vtune, found[vtune] if vtune in found else tuning[band_5g, vtune]) for vtune in TUNE_POINTS]
    for vtune, frequency in curve:
        say(f"band {band_5g}: {frequency:.4f} GHz at {vtune:.2f} V")
    vtune_5g = crossing(curve, TARGET_GHZ)
    if vtune_5g is None:
        raise BenchError(f"band {band_5g} does not reach {TARGET_GHZ} GHz inside the window")
    gains = slopes(curve)
    kvco = float(np.interp(vtune_5g, [v for v, _ in gains], [k for _, k in gains]))
    near = [k for v, k in gains if abs(v - vtune_5g) <= 0.45 + 1e-9]
    steps = [abs(tuning[band, PRESET] - tuning[band + 1, PRESET]) * 1e3
             for band in (band_5g - 1, band_5g) if 0 <= band < 15]

    # step the tail code at the lock point
    # The sequencer trims the tail before its final band decision, so after it only a step back of
    # one code (amp_high rechecked) can move the frequency. The larger moves are printed for the record.
    back_code = max(trim_code - 1, start_code)
    shift_codes = [start_code, back_code, trim_code, TOP_CODE]
    by_code = {}
    for block in groups(shift_codes):
        for code, table in zip(block, sweep(bench, f"shift{block[0]}", [band_5g], block, [vtune_5g],
                                                KICK_SMALL, SWING_RUN)):
            by_code[code] = oscillation(table, window_ns=SWING_RUN[1])[0]
    shifted = [by_code[code] for code in shift_codes]
    shift = (shifted[3] - shifted[0]) * 1e3
    trim_shift = (shifted[2] - shifted[0]) * 1e3
    back_shift = (shifted[2] - shifted[1]) * 1e3
    say(f"tail code {start_code} to {trim_code}: {trim_shift:+.1f} MHz, "
        f"to {TOP_CODE}: {shift:+.1f} MHz, {back_code} to {trim_code}: {back_shift:+.1f} MHz")

    # hold the codes across temperature
    # The cold end settles about 1 MHz more after the trimmed run's window, so these run long.
    tables = sweep(bench, "drift", [band_5g], [trim_code], [vtune_5g], kick, LONG_RUN, drift=1,
                   temp_cold=TEMPERATURES[0], temp_hot=TEMPERATURES[1])
    cold, hot = (oscillation(table, window_ns=LONG_RUN[1])[0] for table in tables)
    drift = (hot - cold) * 1e3
    say(f"held codes: {cold:.4f} GHz at {TEMPERATURES[0]} C, {hot:.4f} GHz at {TEMPERATURES[1]} C")

    # check gate oxide at coil Q 12 and the top code
    devices = mosfets(cells, top_instances())
    nodes = sorted({node for device in devices for node in device[1:]} - {"0"})
    corners = [(band, vtune) for band in (0, 15) for vtune in WINDOW]
    tables = sweep(bench, "oxide", [0, 15], [TOP_CODE], list(WINDOW), KICK_PER_V * amps[TOP_CODE], STRESS_RUN,
                   probe=nodes, q=12)
    worst, where = 0.0, ""
    for (band, vtune), table in zip(corners, tables):
        value, device = oxide(table, devices, STRESS_RUN[1])
        say(f"band {band} at {vtune:.2f} V, Q 12, code {TOP_CODE}: {value:.3f} V on {device}")
        if value > worst:
            worst, where = value, device
    say(f"worst gate oxide on {where}")

    # read the tuning pin at the preset, tail off
    log = bench.run_deck("vco.sp", label="pin", params={
        "band_first": MIDDLE_BAND, "code_first": 0, "vtune_first": PRESET, "pin": 1})
    cap = printed(log, "vtune_cap_ff")
    say(f"vtune pin: {cap:.0f} fF at {PRESET} V")

    # write the tuning table for the plot
    with open(bench.folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune", "ghz"])
        rows = dict(tuning) | {(band_5g, vtune): frequency for vtune, frequency in curve}
        for (band, vtune), frequency in sorted(rows.items()):
            writer.writerow([band, f"{vtune:.2f}", f"{frequency:.5f}"])

    # print the figures
    step = max(steps)
    measure.emit("oxide_v", worst)
    for code in codes:
        measure.emit(f"amp_mv_code{code}", amps[code] * 1e3)
    for code in codes:
        measure.emit(f"core_ma_code{code}", currents[code])
    measure.emit("core_mw_trim", currents[trim_code] * bench.vdd)
    measure.emit("kvco_mhz_v", kvco)
    measure.emit("kvco_min_mhz_v", min(near))
    measure.emit("kvco_max_mhz_v", max(near))
    measure.emit("step_mhz", step)
    measure.emit("tail_shift_mhz", shift)
    measure.emit("trim_shift_mhz", trim_shift)
    measure.emit("step_back_shift_mhz", back_shift)
    measure.emit("drift_mhz", drift)
    measure.emit("budget_spare_mhz", budget(near, step, drift, back_shift))
    measure.emit("band_5g", band_5g)
    measure.emit("vtune_5g_v", vtune_5g)
    measure.emit("start_code", start_code)
    measure.emit("trim_code", trim_code)
    measure.emit("vtune_cap_ff", cap)
    measure.emit("load_margin_ff", load_margin(high))
    say(f"vco bench: {bench.cpu_s:.0f} s of ngspice CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
