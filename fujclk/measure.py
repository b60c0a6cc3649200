"""Waveform measurements"""

import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    pass


# read ngspice wrdata output
def load_table(path, names):
    """Read a wrdata file of len(names) traces into arrays keyed 'time' and each name.

    wrdata writes an x column before every trace, so a row holds 2*len(names) numbers.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    width = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: expected {width} numbers, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise MeasureError(f"{path}:{number}: not a number ({exc})") from exc
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {"time": time}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def _check(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal 1-D arrays of two or more points")
    return time, wave


# threshold crossings
def crossings(time, wave, level, edge="rise"):
    """Times at which wave crosses level, by linear interpolation."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    time, wave = _check(time, wave)
    above = wave >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = wave[change], wave[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, wave, level, cycles=None):
    """Mean frequency over the last `cycles` periods of rising crossings."""
    edges = crossings(time, wave, level, "rise")
    if cycles is not None:
        edges = edges[-(cycles + 1):]
    if edges.size < 3:
        raise MeasureError(f"fewer than two whole periods cross {level}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def amplitude(time, wave, start=None):
    """Half the peak-to-peak swing after `start`."""
    time, wave = _check(time, wave)
    if start is not None:
        wave = wave[time >= start]
    if wave.size < 2:
        raise MeasureError("no samples after the start time")
    return (wave.max() - wave.min()) / 2


def duty_cycle(time, wave, level):
    """Share of each whole period spent above level, averaged."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than one whole period")
    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("a period holds no single falling edge")
        high.append((inside[0] - start) / (stop - start))
    return float(np.mean(high))


def clock_skew(time, ckp, ckn, level, period):
    """Mean of t(ckn rise) - t(ckp rise) - period/2, each ckp rise paired with the next ckn rise."""
    if not period > 0:
        raise MeasureError("period must be positive")
    first = crossings(time, ckp, level, "rise")
    second = crossings(time, ckn, level, "rise")
    pairs = []
    for moment in first:
        later = second[second > moment]
        if later.size:
            pairs.append(later[0] - moment - period / 2)
    if len(pairs) < 2:
        raise MeasureError("fewer than two ckp rises with a ckn rise after them")
    if max(abs(value) for value in pairs) > period / 4:
        raise MeasureError("ckn does not rise half a period after ckp")
    return float(np.mean(pairs))


def pulse_widths(time, wave, level):
    """Widths of every complete high and low pulse, in time order."""
    edges = crossings(time, wave, level, "both")
    return np.diff(edges)


# loop phase error
def phase_errors(ref_edges, fb_edges):
    """Reference edge minus the nearest feedback edge, for each reference edge.

    Positive means the reference comes late, so the oscillator leads.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or feedback edges")
    index = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(index - 1, 0, fb_edges.size - 1)]
    after = fb_edges[np.clip(index, 0, fb_edges.size - 1)]
    nearest = np.where(np.abs(ref_edges - before) <= np.abs(after - ref_edges), before, after)
    return ref_edges - nearest


# four-phase spacing by label
PHASE_ORDER = ("i", "q", "ib", "qb")


def spacing_errors(edges_by_label, period):
    """Signed error of each spacing I->Q, Q->Ib, Ib->Qb and Qb->I from a quarter period.

    Each label's phase is taken modulo the period from its mean rising-edge time, so a
    phase out of order (Q leading I) shows as a three-quarter spacing, an error of a
    quarter period or more, and never as a good spacing.
    """
    if not period > 0:
        raise MeasureError("period must be positive")
    missing = [label for label in PHASE_ORDER if label not in edges_by_label]
    if missing:
        raise MeasureError(f"missing phases: {', '.join(missing)}")
    phase = {}
    reference = None
    for label in PHASE_ORDER:
        edges = np.asarray(edges_by_label[label], dtype=float)
        if edges.size == 0:
            raise MeasureError(f"phase {label} has no edges")
        if not np.all(np.isfinite(edges)):
            raise MeasureError(f"phase {label} has an edge that is not a number")
        if reference is None:
            reference = edges[0]
        # unwrap about the first edge of I before averaging
        offsets = np.mod(edges - reference + period / 8, period) - period / 8
        phase[label] = float(np.mean(offsets))
    errors = []
    for first, second in zip(PHASE_ORDER, PHASE_ORDER[1:] + PHASE_ORDER[:1]):
        spacing = math.fmod(phase[second] - phase[first] + 2 * period, period)
        errors.append(spacing - period / 4)
    return errors


def spacing_error(edges_by_label, period):
    """Largest error of the four spacings I->Q->Ib->Qb->I from a quarter period."""
    return max(abs(error) for error in spacing_errors(edges_by_label, period))


def worst_spacing_error(groups, period):
    """Largest spacing error over several groups of four phases, such as the lanes."""
    if not groups:
        raise MeasureError("no phase groups")
    return max(spacing_error(edges, period) for edges in groups)


# divider margin
def toggles(time, wave, period, vdd, tolerance=0.25):
    """True when wave swings rail to rail and every rising period is within tolerance of period.

    A missed toggle, a runt or a wave stuck at one level returns False.
    """
    time, wave = _check(time, wave)
    if period <= 0 or vdd <= 0:
        raise MeasureError("period and vdd must be positive")
    if wave.max() < 0.8 * vdd or wave.min() > 0.2 * vdd:
        return False
    rises = crossings(time, wave, vdd / 2, "rise")
    falls = crossings(time, wave, vdd / 2, "fall")
    if rises.size < 3:
        return False
    for start, stop in zip(rises[:-1], rises[1:]):
        if np.count_nonzero((falls > start) & (falls < stop)) != 1:
            return False
    return bool(np.all(np.abs(np.diff(rises) - period) <= tolerance * period))


def margin_ratio(results):
    """Highest ratio below the first one that fails, from (ratio, passed) pairs.

    The ratios are taken in rising order. If the lowest ratio fails there is no margin to
    give, and that is an error rather than a figure.
    """
    if not results:
        raise MeasureError("no margin results")
    best = None
    for ratio, passed in sorted(results):
        if not passed:
            break
        best = ratio
    if best is None:
        raise MeasureError(f"the lowest ratio tried, {min(results)[0]}, already fails")
    return best


# band coverage
def band_overlap_pct(bands):
    """Least overlap of bands adjacent in code, in percent of the step between them.

    bands holds (frequency at the low end of the window, frequency at the high end) for each
    band code in order, and frequency falls as the code rises. A pair out of that order has no
    usable overlap for a band search and counts as -100 %.
    """
    if len(bands) < 2:
        raise MeasureError("need two or more bands")
    ordered = [(min(low, high), max(low, high)) for low, high in bands]
    worst = math.inf
    for (low_a, _), (low_b, high_b) in zip(ordered, ordered[1:]):
        step = low_a - low_b
        worst = min(worst, 100 * (high_b - low_a) / step if step > 0 else -100.0)
    return worst


def emit(name, value):
    """Print one figure for signoff."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
