"""Behavioural loop model: block fits and model runs"""

import math
import pathlib
import subprocess

import numpy as np

from fujclk import measure
from fujclk.bench import BenchError, printed, say
from fujclk.loop import Loop
from fujclk.pll import starts_from_pd

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
SOURCES = ("fujclk_osc", "fujclk_pfdcp")

F_REF = 156.25e6
T_REF = 1 / F_REF
N_DIV = 32
F_TARGET = F_REF * N_DIV
PRESET_V = 0.85
WINDOW_V = (0.40, 1.30)
TUNE_STEP_V = 0.2
PRESET_PROBE_V = 0.1  # the second preset point of model_pump.sp
SEARCH_BAND = 8
WIRE_VTUNE_F = 40e-15
SETTLED_S = 20e-12
RESET_LAG = 3.5e-12  # the model detector's outputs fall this long after its overlap timer expires

# step lengths of the oscillator decks, as set at the top of each deck
TAIL_STEP = 3e-9
BAND_STOP = 3e-9
LAW_BANDS = (5, 10, 15)
TUNE_START = 3e-9
TUNE_STEP = 1.5e-9
RELEASE = 4e-9

# fitted values, in the order of the parameter file
NAMES = (
    "inv0", "inv1", "inv2", "flock", "vcentre", "kvco", "kcurve", "tail_ref", "tail_slope", "tail_curve",
    "low1", "low2", "low3", "low4", "low5", "low6", "low7",
    "high1", "high2", "high3", "high4", "high5", "high6", "high7",
    "ok_v", "high_v", "run_v", "amp_tau",
    "latency", "cclk_latency", "fb_edge", "fb_rest", "fb_rest_time", "cclk_rest", "cclk_rest_time",
    "up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3",
    "reset_delay", "fb_threshold", "late_time", "preset_v", "preset_r",
    "r", "c1", "c2",
)


class ModelError(BenchError):
    pass


# ngspice runs
def compile_osdi(folder):
    """Compile the Verilog-A into the work folder; return the OSDI paths."""
    paths = []
    for name in SOURCES:
        target = pathlib.Path(folder) / f"{name}.osdi"
        try:
            result = subprocess.run(["openvaf", str(MODEL / f"{name}.va"), "-o", str(target)],
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError("openvaf is not on PATH") from None
        if result.returncode != 0 or not target.is_file():
            raise ModelError(f"openvaf failed on {name}.va: {(result.stdout + result.stderr).strip()[-400:]}")
        paths.append(target)
    return paths


def compile_logic(folder):
    """Build the sequencer's Icarus image for d_cosim in the work folder."""
    sources = sorted((ROOT / "logic").glob("fujclk_*.sv"))
    if not any(path.name == "fujclk_ctrl_cosim.sv" for path in sources):
        raise ModelError("logic/fujclk_ctrl_cosim.sv is missing")
    target = pathlib.Path(folder) / "fujclk_ctrl.vvp"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", "fujclk_ctrl_cosim", "-o", str(target),
                                 *map(str, sources)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH") from None
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def run_deck(bench, name, params=None, includes=(), osdi=(), label=None):
    """Run benches/NAME.sp through the bench's runner; return its log."""
    lines = []
    if any(path.name == "model_fixture.spice" for path in map(pathlib.Path, includes)):
        # power the oscillator fixture up from pd where the operating point needs it
        lines.append(f".param pd_start={'{vdd}' if starts_from_pd(bench.process) else 0}")
    try:
        return bench.run_deck(f"{name}.sp", label=label, params=params or {}, includes=includes,
                              lines=lines, osdi=osdi)
    except BenchError as exc:
        raise ModelError(str(exc)) from exc


def table(bench, label, names):
    try:
        return bench.table(f"{label}.txt", names)
    except BenchError as exc:
        raise ModelError(str(exc)) from exc


def echoed(log, name):
    try:
        return printed(log, name)
    except BenchError as exc:
        raise ModelError(str(exc)) from exc


OSC_INCLUDES = (ROOT / "blocks" / "vco.spice", BENCHES / "package.spice", BENCHES / "model_fixture.spice")


# oscillator measurements
def steps(data, vdd, starts, length, settle):
    """Swing, frequency and flags over the settled end of each step."""
    time = data["time"]
    rows = []
    for start in starts:
        window = (time >= start + settle) & (time <= start + length - 0.1e-9)
        if np.count_nonzero(window) < 20:
            raise ModelError(f"too few points in the step at {start * 1e9:.2f} ns")
        swing = measure.amplitude(time[window], data["tank_p"][window])
        try:
            freq = measure.frequency(time[window], data["ckp"][window], vdd / 2)
        except measure.MeasureError:
            freq = math.nan
        late = (time >= start + length / 2) & (time <= start + length)
        rows.append({
            "swing": swing, "freq": freq,
            "ok": bool(np.any(data["amp_ok"][late] > vdd / 2)),
            "high": bool(np.any(data["amp_high"][late] > vdd / 2)),
        })
    return rows


def tail_ramp(bench, deck, band, params=None):
    """Rows of the seven tail codes, code 1 first, and the run's data."""
    run_deck(bench, deck, params, OSC_INCLUDES, label=f"{deck}{band}")
    data = table(bench, deck, ["tank_p", "ckp", "amp_ok", "amp_high"])
    rows = steps(data, bench.vdd, [k * TAIL_STEP for k in range(7)], TAIL_STEP, TAIL_STEP - 1.2e-9)
    for code, row in enumerate(rows, 1):
        freq = f"{row['freq'] / 1e9:.4f} GHz" if math.isfinite(row["freq"]) else "no clock"
        say(f"band {band}, tail code {code}: {row['swing'] * 1000:.0f} mV per side, {freq}, "
            f"amp_ok {int(row['ok'])}, amp_high {int(row['high'])}")
    return rows, data


def flag_threshold(rows, key):
    """Swing at which a flag switches: between the largest swing without it and the smallest with it.

    Where every measured code has the flag, or none has, the threshold is placed just past the
    measured swings, so that the model reproduces each measured flag.
    """
    without = [row["swing"] for row in rows if not row[key]]
    with_flag = [row["swing"] for row in rows if row[key]]
    if without and with_flag:
        low, high = max(without), min(with_flag)
        if low >= high:
            raise ModelError(f"{key} is not monotonic in the swing: off at {low * 1000:.0f} mV, "
                             f"on at {high * 1000:.0f} mV")
        return (low + high) / 2
    if with_flag:
        return 0.95 * min(with_flag)
    return 1.05 * max(without)


def flag_delay(data, vdd, rows, threshold):
    """Lag of the swing behind a tail step, from amp_ok's rise after the first code that sets it."""
    code = next(index for index, row in enumerate(rows) if row["ok"])
    start = code * TAIL_STEP
    rises = measure.crossings(data["time"], data["amp_ok"], vdd / 2, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        raise ModelError("amp_ok never rises in the tail ramp")
    before = rows[code - 1]["swing"] if code else 0.0
    after = rows[code]["swing"]
    if after <= threshold or before >= threshold:
        raise ModelError("amp_ok's step does not cross its threshold")
    return (rises[0] - start) / math.log((after - before) / (after - threshold))


def trim_code(swing_of, ok_v, high_v):
    """Tail code as the sequencer leaves it: ramp to amp_ok, rise to amp_high, one step back."""
    codes = [code for code in range(1, 8) if swing_of(code) >= ok_v]
    if not codes:
        raise ModelError("no tail code gives amp_ok")
    for code in range(codes[0], 8):
        if swing_of(code) >= high_v:
            return max(code - 1, codes[0])
    return 7


def quadratic(points, centre):
    volts = np.array([point[0] for point in points]) - centre
    freqs = np.array([point[1] for point in points])
    if len(set(np.round(volts, 6))) != 3 or not np.all(np.isfinite(freqs)):
        raise ModelError("the tuning fit needs three finite points at distinct voltages")
    curve, slope, value = np.polyfit(volts, freqs, 2)
    return value, slope, curve


def lock_voltage(value, slope, curve, centre):
    """Tuning voltage at which the quadratic about centre reaches F_TARGET, nearest centre."""
    offset = F_TARGET - value
    if abs(curve) < 1e-3 * abs(slope):
        delta = offset / slope
    else:
        roots = np.roots([curve, slope, -offset])
        roots = roots[np.isreal(roots)].real
        if roots.size == 0:
            raise ModelError("the tuning curve never reaches the target")
        delta = roots[np.argmin(np.abs(roots))]
    return centre + float(delta)


def first_after(edges, when):
    later = edges[edges > when]
    if later.size == 0:
        raise ModelError(f"no edge after {when * 1e9:.2f} ns")
    return float(later[0])


# pump, detector and filter
def filter_values(data):
    """R, C1 and C2 from the filter's admittance Y = jwC2 + 1/(R + 1/jwC1)."""
    freq = data["time"]
    admittance = data["real"] + 1j * data["imag"]
    omega = 2 * np.pi * freq
    total = float(np.imag(admittance[0]) / omega[0])
    c2 = float(np.imag(admittance[-1]) / omega[-1])
    series = 1 / (admittance[-1] - 1j * omega[-1] * c2)
    r = float(np.real(series))
    c1 = total - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise ModelError(f"filter fit gave R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    model = 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))
    error = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    if error > 0.02:
        raise ModelError(f"filter admittance differs from R + C1 with C2 across by {error * 100:.1f} %")
    return r, c1, c2


def rest_times(fit, period):
    """How long the model holds fb and cclk at their reset levels after div_rst falls.

    Each hold ends a quarter of its own period before the first edge that leaves the reset level,
    so the model's free-running square takes over at the level it already shows.
    """
    fb_leaves = fit["latency"] - (period / 2 if fit["fb_rest"] else 0)
    cclk_leaves = fit["cclk_latency"] - (period if fit["cclk_rest"] else 0)
    fb_time, cclk_time = fb_leaves - period / 4, cclk_leaves - period / 2
    if fb_time <= 0 or cclk_time <= 0:
        raise ModelError(f"fb or cclk leaves its reset level within a quarter period of release "
                         f"(latency {fit['latency'] * 1e9:.3f} ns)")
    return fb_time, cclk_time


def fit_loop_parts(bench, fit, vlock, pin_cap):
    """Measure the pump, detector and filter at the lock voltage into fit; needs fit['fb_edge']."""
    vdd = bench.vdd

    # pump currents, output capacitance and preset at the lock voltage
    log = run_deck(bench, "model_pump", {"vtune": vlock}, (BENCHES / "package.spice",))
    for code in range(4):
        fit[f"up{code}"] = echoed(log, f"up_{code}")
        fit[f"dn{code}"] = echoed(log, f"dn_{code}")
        if fit[f"up{code}"] <= 0 or fit[f"dn{code}"] <= 0:
            raise ModelError(f"pump code {code} gives up {fit[f'up{code}']:.3g} A, dn {fit[f'dn{code}']:.3g} A")
    pump_cap = echoed(log, "out_cap")
    first, second = echoed(log, "preset_i1"), echoed(log, "preset_i2")
    if first <= second:
        raise ModelError("the preset does not pull vtune back")
    fit["preset_r"] = PRESET_PROBE_V / (first - second)
    fit["preset_v"] = vlock + first * fit["preset_r"]

    # detector reset pulse, the flip-flop's lag on fb's edge, and the pump's pulse timer
    lag = 3e-9
    run_deck(bench, "model_pfd", {"vtune": vlock, "lag": lag, "fb_edge": fit["fb_edge"] / 0.8},
             (BENCHES / "package.spice",))
    data = table(bench, "model_pfd", ["ref", "fb", "up", "dn", "late"])
    time = data["time"]
    ref = measure.crossings(time, data["ref"], vdd / 2, "rise")
    fb = measure.crossings(time, data["fb"], vdd / 2, "rise")
    up_rise = measure.crossings(time, data["up"], vdd / 2, "rise")
    up_fall = measure.crossings(time, data["up"], vdd / 2, "fall")
    dn_rise = measure.crossings(time, data["dn"], vdd / 2, "rise")
    dn_fall = measure.crossings(time, data["dn"], vdd / 2, "fall")
    if min(ref.size, fb.size, up_rise.size, dn_rise.size) < 4:
        raise ModelError("the detector run has too few edges")
    aligned = ref[2]
    up_start, dn_start = first_after(up_rise, aligned - 0.1e-9), first_after(dn_rise, aligned - 0.1e-9)
    overlap = min(first_after(up_fall, up_start), first_after(dn_fall, dn_start)) - max(up_start, dn_start)
    skew = (dn_start - fb[2]) - (up_start - ref[2])
    late_rise = measure.crossings(time, data["late"], vdd / 2, "rise")
    long_up = first_after(up_rise, ref[3] - 0.1e-9)
    late = late_rise[(late_rise > long_up) & (late_rise < long_up + lag)]
    if late.size == 0:
        raise ModelError(f"late never rises during a {lag * 1e9:.0f} ns UP pulse")
    if np.any(late_rise < long_up):
        raise ModelError("late rises before the long pulse")
    fit["late_time"] = float(late[0] - long_up)
    fit["reset_pulse"] = overlap
    fit["reset_delay"] = overlap - RESET_LAG
    # the model's fb edge is a tanh, 1.0986 vdd / edge steep at mid-rail
    fit["fb_threshold"] = vdd / 2 + skew * 1.0986 * vdd / fit["fb_edge"]
    say(f"detector reset pulse {overlap * 1e12:.0f} ps, fb path {skew * 1e12:+.1f} ps behind ref, "
        f"late after {fit['late_time'] * 1e9:.2f} ns")

    # filter
    run_deck(bench, "model_filter", {"vtune": vlock})
    data = table(bench, "model_filter", ["real", "imag"])
    fit["r"], fit["c1"], c2 = filter_values(data)
    fit["c2"] = c2 + pin_cap + pump_cap + WIRE_VTUNE_F
    say(f"filter R {fit['r'] / 1e3:.2f} kOhm, C1 {fit['c1'] * 1e12:.1f} pF, C2 {c2 * 1e12:.2f} pF "
        f"+ pin {pin_cap * 1e12:.2f} pF + pump {pump_cap * 1e12:.3f} pF + wire {WIRE_VTUNE_F * 1e12:.2f} pF")


def fit_corner(bench):
    """Measure every block at the bench's corner and return the model's fitted values."""
    vdd = bench.vdd
    start_cpu = getattr(bench, "cpu_s", 0.0)
    fit = {}

    # swing and flags against the tail code at band 0
    low_rows, low_flags = tail_ramp(bench, "model_tail", 0, {"band": 0, "tail_step": TAIL_STEP})

    # frequency and swing of other bands at tail code 7, each from its own start
    measured = {0: low_rows[-1]["freq"]}
    top_swing = {0: low_rows[-1]["swing"]}
    for band in LAW_BANDS:
        run_deck(bench, "model_band", {"band": band, "stop": BAND_STOP}, OSC_INCLUDES, label=f"model_band{band}")
        data = table(bench, "model_band", ["tank_p", "ckp"])
        window = data["time"] > BAND_STOP - 1e-9
        try:
            measured[band] = measure.frequency(data["time"][window], data["ckp"][window], vdd / 2)
        except measure.MeasureError as exc:
            raise ModelError(f"band {band} gave no clean clock: {exc}") from exc
        top_swing[band] = measure.amplitude(data["time"][window], data["tank_p"][window])
    for band in sorted(measured):
        say(f"band {band}: {measured[band] / 1e9:.4f} GHz, {top_swing[band] * 1000:.0f} mV per side "
            f"at {PRESET_V} V, tail code 7")
    codes = np.array(sorted(measured))
    freqs = np.array([measured[band] for band in codes])
    if not np.all(np.isfinite(freqs)):
        raise ModelError("band 0 gave no clean clock at tail code 7")
    if np.any(np.diff(freqs) >= 0):
        raise ModelError("band frequencies do not fall with the band code")
    shape = np.polyfit(codes, (1e9 / freqs) ** 2, 2)
    band_error = float(np.max(np.abs(1e9 / np.sqrt(np.polyval(shape, codes)) - freqs)))
    bands = 1e9 / np.sqrt(np.polyval(shape, np.arange(16)))

    # swing at band 15: the ramp at band 0 scaled by the two bands' swings at code 7
    scale = top_swing[15] / top_swing[0]
    inner = [band for band in LAW_BANDS if band != 15]
    spread = max(abs(top_swing[band] - top_swing[0] * (1 + (scale - 1) * band / 15)) for band in inner)
    say(f"swing at band 15 is {scale:.3f} of band 0's; the straight line in band is within "
        f"{spread * 1000:.0f} mV at bands {', '.join(map(str, inner))}")
    high_rows = [dict(row, swing=row["swing"] * scale) for row in low_rows]

    # amplitude law
    fit["ok_v"] = flag_threshold(low_rows, "ok")
    fit["high_v"] = flag_threshold(low_rows, "high")
    running = [row["swing"] for row in low_rows if math.isfinite(row["freq"])]
    stopped = [row["swing"] for row in low_rows if not math.isfinite(row["freq"])]
    if not running:
        raise ModelError("no tail code gives a clock")
    fit["run_v"] = (max(stopped) + min(running)) / 2 if stopped else 0.5 * min(running)
    if stopped and max(stopped) >= min(running):
        raise ModelError("the clock is not monotonic in the swing")
    for code in range(1, 8):
        fit[f"low{code}"] = low_rows[code - 1]["swing"]
        fit[f"high{code}"] = high_rows[code - 1]["swing"]
    fit["amp_tau"] = flag_delay(low_flags, vdd, low_rows, fit["ok_v"])

    # tail pull on the frequency, relative to code 7
    codes, ratios = [], []
    for code, row in enumerate(low_rows, 1):
        if math.isfinite(row["freq"]):
            codes.append(code - 7)
            ratios.append(row["freq"] / low_rows[-1]["freq"] - 1)
    if len(set(codes)) < 3:
        raise ModelError("fewer than three running tail codes for the pull fit")
    fit["tail_curve"], fit["tail_slope"], _ = np.polyfit(codes, ratios, 2)
    fit["tail_ref"] = 7.0

    def pull(code):
        return 1 + fit["tail_slope"] * (code - 7) + fit["tail_curve"] * (code - 7) ** 2

    def swing(band, code):
        low, high = fit[f"low{code}"], fit[f"high{code}"]
        return low + (high - low) * band / 15

    # band and tail code as the sequencer picks them
    tail = trim_code(lambda code: swing(SEARCH_BAND, code), fit["ok_v"], fit["high_v"])
    at_preset = bands * pull(tail)
    band = int(np.argmin(np.abs(at_preset - F_TARGET)))
    if swing(band, tail) >= fit["high_v"] and tail > 1:
        tail -= 1
    say(f"search at tail code {tail}: band {band} is nearest {F_TARGET / 1e9:.1f} GHz "
        f"({at_preset[band] / 1e9:.4f} GHz at {PRESET_V} V)")

    # tuning curve at the lock point
    volts = (PRESET_V, PRESET_V - TUNE_STEP_V, PRESET_V + TUNE_STEP_V)
    run_deck(bench, "model_tune", {"band": band, "tail": tail, "start": TUNE_START, "step": TUNE_STEP,
                                   "vtune1": volts[0], "vtune2": volts[1], "vtune3": volts[2]}, OSC_INCLUDES)
    data = table(bench, "model_tune", ["ckp", "vtune"])
    points = []
    for index, nominal in enumerate(volts):
        stop = TUNE_START + (index + 1) * TUNE_STEP
        window = (data["time"] > stop - 1.0e-9) & (data["time"] < stop - 0.02e-9)
        try:
            freq = measure.frequency(data["time"][window], data["ckp"][window], vdd / 2)
        except measure.MeasureError as exc:
            raise ModelError(f"no clean clock at vtune {nominal} V: {exc}") from exc
        points.append((float(np.mean(data["vtune"][window])), freq))
        say(f"band {band}, tail code {tail}: {freq / 1e9:.4f} GHz at {points[-1][0]:.3f} V")
    value, slope, curve = quadratic(points, PRESET_V)
    vlock = lock_voltage(value, slope, curve, PRESET_V)
    if not WINDOW_V[0] <= vlock <= WINDOW_V[1]:
        raise ModelError(f"{F_TARGET / 1e9:.1f} GHz needs vtune {vlock:.3f} V, outside the tuning window")
    kvco = slope + 2 * curve * (vlock - PRESET_V)
    if kvco <= 0:
        raise ModelError(f"tuning slope is not positive: {kvco / 1e6:.1f} MHz/V")
    fit["vcentre"] = vlock
    fit["kvco"] = kvco / pull(tail)
    fit["kcurve"] = curve / pull(tail)
    fit["flock"] = F_TARGET / pull(tail)

    # band law at vcentre and tail code 7, the lock band's shift scaled with f^3 to the others
    shift = fit["flock"] - bands[band]
    law = bands + (bands / bands[band]) ** 3 * shift
    inverse = (1e9 / law) ** 2
    fit["inv2"], fit["inv1"], fit["inv0"] = np.polyfit(np.arange(16), inverse, 2)
    say(f"vtune {vlock:.4f} V for {F_TARGET / 1e9:.1f} GHz, Kvco {kvco / 1e6:.1f} MHz/V, "
        f"band law within {band_error / 1e6:.1f} MHz of the measured bands")

    # dividers at the lock point
    after = 9e-9
    run_deck(bench, "model_divider", {"band": band, "tail": tail, "vtune": vlock, "release": RELEASE,
                                      "after": after}, OSC_INCLUDES)
    data = table(bench, "model_divider", ["ckp", "fb", "cclk", "div_rst"])
    time = data["time"]
    released = measure.crossings(time, data["div_rst"], vdd / 2, "fall")
    if released.size != 1:
        raise ModelError("div_rst does not fall once in the divider run")
    released = float(released[0])
    before = (time > released - 1.5e-9) & (time < released - 0.05e-9)
    vco = measure.frequency(time[before], data["ckp"][before], vdd / 2)
    if abs(vco / F_TARGET - 1) > 0.005:
        raise ModelError(f"oscillator at {vco / 1e9:.4f} GHz at the fitted lock point")
    fb_rises = measure.crossings(time, data["fb"], vdd / 2, "rise")
    fit["latency"] = first_after(fb_rises, released) - released
    # cclk runs at half fb's rate, so its first rise may lie past the run: take its first edge either way
    period = N_DIV / fit["flock"]
    cclk_rises = measure.crossings(time, data["cclk"], vdd / 2, "rise")
    cclk_falls = measure.crossings(time, data["cclk"], vdd / 2, "fall")
    first = min(first_after(np.append(cclk_rises, math.inf), released),
                first_after(np.append(cclk_falls, math.inf), released) + period)
    if not math.isfinite(first):
        raise ModelError("cclk does not move after div_rst falls")
    fit["cclk_latency"] = first - released
    fit["fb_rest"] = float(np.mean(data["fb"][before]) > vdd / 2)
    fit["cclk_rest"] = float(np.mean(data["cclk"][before]) > vdd / 2)
    low_cross = measure.crossings(time, data["fb"], 0.1 * vdd, "rise")
    high_cross = measure.crossings(time, data["fb"], 0.9 * vdd, "rise")
    edges = []
    for rise in fb_rises[fb_rises > released]:
        below = low_cross[low_cross <= rise]
        above = high_cross[high_cross >= rise]
        if below.size and above.size:
            edges.append(above[0] - below[-1])
    if not edges:
        raise ModelError("no whole fb edge after release")
    fit["fb_edge"] = float(np.mean(edges))
    fit["fb_rest_time"], fit["cclk_rest_time"] = rest_times(fit, period)
    say(f"fb {fit['latency'] * 1e9:.3f} ns and cclk {fit['cclk_latency'] * 1e9:.3f} ns after div_rst falls, "
        f"fb edge {fit['fb_edge'] * 1e12:.0f} ps (10 to 90 %)")

    # tuning pin
    log = run_deck(bench, "model_cap", {"band": band, "tail": tail, "vtune": vlock}, OSC_INCLUDES)
    pin_cap = echoed(log, "pin_cap_f")

    fit_loop_parts(bench, fit, vlock, pin_cap)

    fit["band"], fit["tail"], fit["vtune"] = band, tail, vlock
    fit["kvco_lock"] = kvco
    fit["band_error"] = band_error
    fit["swing_spread"] = spread
    fit["fit_cpu_s"] = getattr(bench, "cpu_s", 0.0) - start_cpu
    missing = [name for name in NAMES if name not in fit or not math.isfinite(float(fit[name]))]
    if missing:
        raise ModelError(f"fit left out {', '.join(missing)}")
    return fit


def fit_lock(bench, band, tail, tuning, latency_s, fb_edge_s, vtune_cap_f):
    """Values for run_from_state at a lock point measured on transistors by the caller.

    tuning holds fcentre, vcentre, kvco and kcurve (Hz, V, Hz/V, Hz/V^2), a quadratic about vcentre
    at this band and tail code. Only the pump, the detector and the filter are measured here. The
    band law and tail pull are flat and the swing is held above both flags' thresholds, since a
    run from held codes never moves the band or the tail code.
    """
    try:
        fcentre, vcentre = float(tuning["fcentre"]), float(tuning["vcentre"])
        kvco, kcurve = float(tuning["kvco"]), float(tuning["kcurve"])
        latency_s, fb_edge_s, vtune_cap_f = float(latency_s), float(fb_edge_s), float(vtune_cap_f)
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelError(f"tuning, latency, fb edge or pin capacitance missing or not a number ({exc})") from None
    numbers = (fcentre, vcentre, kvco, kcurve, latency_s, fb_edge_s, vtune_cap_f)
    if not all(math.isfinite(value) for value in numbers) or min(fcentre, kvco, latency_s, fb_edge_s, vtune_cap_f) <= 0:
        raise ModelError("tuning, latency, fb edge and pin capacitance must be finite, and positive but kcurve")
    vlock = lock_voltage(fcentre, kvco, kcurve, vcentre)
    start_cpu = getattr(bench, "cpu_s", 0.0)
    period = N_DIV / fcentre
    fit = {
        "inv0": (1e9 / fcentre) ** 2, "inv1": 0.0, "inv2": 0.0, "flock": fcentre, "vcentre": vcentre,
        "kvco": kvco, "kcurve": kcurve, "tail_ref": float(tail), "tail_slope": 0.0, "tail_curve": 0.0,
        "ok_v": 0.1, "high_v": 1.0, "run_v": 0.05, "amp_tau": 1e-9,
        # div16 holds fb and cclk high in reset; cclk is not used at held codes
        "latency": latency_s, "cclk_latency": latency_s + period, "fb_edge": fb_edge_s,
        "fb_rest": 1.0, "cclk_rest": 1.0,
    }
    fit.update({f"low{code}": 0.5 for code in range(1, 8)})
    fit.update({f"high{code}": 0.5 for code in range(1, 8)})
    fit["fb_rest_time"], fit["cclk_rest_time"] = rest_times(fit, period)
    fit_loop_parts(bench, fit, vlock, vtune_cap_f)
    fit["band"], fit["tail"], fit["vtune"] = band, tail, vlock
    fit["kvco_lock"] = kvco + 2 * kcurve * (vlock - vcentre)
    fit["fit_cpu_s"] = getattr(bench, "cpu_s", 0.0) - start_cpu
    return fit


def loop_of(fit, code=1):
    """Loop equations at the fitted lock point, with the pump code's mean current."""
    icp = (fit[f"up{code}"] + fit[f"dn{code}"]) / 2
    return Loop(icp, fit["kvco_lock"], fit["r"], fit["c1"], fit["c2"], n=N_DIV, f_ref=F_REF)


def param_text(fit, title):
    """The fitted values as one .param file."""
    missing = [name for name in NAMES if name not in fit]
    if missing:
        raise ModelError(f"no fitted value for {', '.join(missing)}")
    lines = [f"* {title}"]
    for index in range(0, len(NAMES), 4):
        names = NAMES[index:index + 4]
        words = " ".join(f"model_{name}={float(fit[name]):.8g}" for name in names)
        lines.append((".param " if index == 0 else "+ ") + words)
    return "\n".join(lines) + "\n"


def write_params(fit, path, title):
    path = pathlib.Path(path)
    path.write_text(param_text(fit, title))
    return path


# model runs
def model_includes(params_path):
    return (params_path, MODEL / "pll_analog.spice")


def run_from_state(bench, fit, band, tail, vtune_v, error_s, cycles):
    """Close the behavioural loop from held codes, a tuning voltage and a phase error.

    The reference's first edge after the detector's release comes error_s after the first fb edge
    (reference late is positive). Returns the reference edges and the phase error of each
    reference cycle, as fujclk.measure.phase_errors gives them.
    """
    if cycles < 1:
        raise ModelError("cycles must be one or more")
    osdi = compile_osdi(bench.folder)
    params = write_params(fit, pathlib.Path(bench.folder) / "model_state_params.spice", "fitted values for this run")
    first_fb = RELEASE + fit["latency"]
    close = first_fb - 1e-9
    ref_delay = (first_fb + error_s) % T_REF

    # aim with one short run, then correct the reference for the edges' own delays and run in full
    for length in (1, cycles):
        stop = close + (length + 0.5) * T_REF
        run_deck(bench, "model_state", {"band": band, "tail": tail, "vtune": vtune_v, "release": RELEASE,
                                        "close": close, "ref_delay": ref_delay, "stop": stop},
                 model_includes(params), osdi)
        data = table(bench, "model_state", ["ref", "fb", "cclk", "vtune"])
        ref = measure.crossings(data["time"], data["ref"], bench.vdd / 2, "rise")
        fb = measure.crossings(data["time"], data["fb"], bench.vdd / 2, "rise")
        ref = ref[ref > close]
        if ref.size < length or fb.size == 0:
            raise ModelError(f"{ref.size} reference edges after the close, {length} asked")
        errors = measure.phase_errors(ref[:length], fb)
        ref_delay = (ref_delay + error_s - errors[0]) % T_REF
    return ref[:cycles], errors


def settle_time(edges, errors, limit=SETTLED_S, least=20):
    """Time of the first edge after which every error stays within limit, or None if none does."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    start = outside[-1] + 1 if outside.size else 0
    if edges.size - start < least:
        return None
    return float(edges[start])
