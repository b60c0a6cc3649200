"""Phase noise arithmetic"""

import math
import pathlib

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


# ngspice raw files
def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real or complex) by lower-case name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    data = path.read_bytes()
    names, points, count, complex_values, body, binary = [], None, 0, False, None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags":
            complex_values = "complex" in line.lower()
        elif key == "no. points":
            points = int(line.split(":")[1])
        elif key == "variables":
            while len(names) < count:
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise NoiseError(f"{path}: short variable list")
                names.append(fields[1].lower())
        elif key == "no. variables":
            count = int(line.split(":")[1])
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = data[position:]
            break
    if body is None or points is None or not names:
        raise NoiseError(f"{path}: not an ngspice raw file")
    width = 2 if complex_values else 1
    if binary:
        values = np.frombuffer(body[:8 * width * len(names) * points], dtype="<f8")
    else:
        text = body.decode("latin-1").replace(",", " ").split()
        try:
            numbers = [float(field) for field in text]
        except ValueError as exc:
            raise NoiseError(f"{path}: garbled values ({exc})") from None
        # each point starts with its index
        stride = 1 + width * len(names)
        values = np.array(numbers[:stride * points]).reshape(-1, stride)[:, 1:].ravel()
    if values.size != width * len(names) * points:
        raise NoiseError(f"{path}: holds {values.size} numbers, expected {width * len(names) * points}")
    table = values.reshape(points, len(names), width)
    if complex_values:
        table = table[:, :, 0] + 1j * table[:, :, 1]
    else:
        table = table[:, :, 0]
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: holds nan or inf")
    return {name: table[:, index] for index, name in enumerate(names)}


def device_densities(table, tolerance=0.01):
    """Noise density of each device (V/rtHz) from an ngspice noise plot, its parts left out.

    ngspice 45 names a MOSFET's contribution onoise.m.<instance> with parts such as .id and .1overf,
    and a resistor's onoise_r.<instance> with parts _thermal and _1overf. The devices' squares must
    add up to onoise_spectrum squared within tolerance at every frequency, or a device was missed.
    """
    if "onoise_spectrum" not in table:
        raise NoiseError("the noise plot holds no onoise_spectrum")
    names = {name[len("onoise") + 1:]: name for name in table
             if name[:len("onoise") + 1] in ("onoise.", "onoise_") and name != "onoise_spectrum"}

    # a part is a device's name with one more word after a dot or an underscore
    def is_part(key):
        cut = max(key.rfind("."), key.rfind("_"))
        return cut > 0 and key[:cut] in names

    devices = {key: np.abs(np.asarray(table[name])) for key, name in names.items() if not is_part(key)}
    if not devices:
        raise NoiseError("the noise plot holds no device contributions")
    total = np.abs(np.asarray(table["onoise_spectrum"])) ** 2
    found = sum(density ** 2 for density in devices.values())
    if np.any(total <= 0):
        raise NoiseError("the noise plot's onoise_spectrum is zero")
    error = np.abs(found / total - 1)
    if np.any(error > tolerance):
        worst = int(np.argmax(error))
        frequency = float(np.real(table["frequency"][worst])) if "frequency" in table else float("nan")
        raise NoiseError(f"the {len(devices)} devices of the noise plot hold {100 * found[worst] / total[worst]:.2f} % "
                         f"of onoise_spectrum squared at {frequency:.4g} Hz, not 100 % within "
                         f"{100 * tolerance:g} %: a device or a name form was missed")
    return devices


# impulse sensitivity from charge kicks
def rising_zeros(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise NoiseError("time and wave must be equal 1-D arrays")
    index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def kick_response(edges, reference, kicks, lead=0.0):
    """Phase step (rad) and phase (rad after a rising zero) of each kick.

    edges are the rising zeros of the kicked oscillator and reference those of a quiet copy
    solved on the same time steps. A kick's step is the change of their offset from the last
    edge before it to the last edge before the next kick (or the end), so the amplitude's slow
    return is counted with the kick that caused it. Edges that move earlier are a phase advance,
    taken as positive. lead is the time from a kick's start to its centre: an edge of either copy
    that falls inside the kick belongs to that kick's window.
    """
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if kicks.size < 3:
        raise NoiseError("fewer than three kicks")
    count = min(edges.size, reference.size)
    if count < 10 or kicks[0] <= reference[1] or kicks[-1] >= reference[count - 2]:
        raise NoiseError("the edges do not span the kicks")
    edges, reference = edges[:count], reference[:count]
    period = float(np.median(np.diff(reference)))
    offset = edges - reference
    if np.any(np.abs(offset) > period / 4):
        raise NoiseError("the kicked and quiet oscillators lost step: kicks too large")
    last = np.searchsorted(np.maximum(edges, reference), kicks - lead) - 1
    if np.any(np.diff(last) < 2):
        raise NoiseError("kicks closer than two cycles")
    ends = np.append(last[1:], count - 1)
    steps = -2 * np.pi * (offset[ends] - offset[last]) / period
    phases = 2 * np.pi * (kicks - reference[last]) / period
    return np.mod(phases, 2 * np.pi), steps, period


def fourier_fit(phases, values, harmonics, odd=False):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a least-squares Fourier series in phase.

    With odd set, only odd harmonics are fitted and the rest are zero, as the symmetry of a
    differential oscillator requires of its differential sensitivity.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise NoiseError("phases and values must be equal 1-D arrays")
    basis = fourier_basis(phases, harmonics)
    used = np.ones(basis.shape[1], dtype=bool)
    if odd:
        used[0] = False
        for m in range(2, harmonics + 1, 2):
            used[2 * m - 1:2 * m + 1] = False
    if phases.size < np.count_nonzero(used) + 1:
        raise NoiseError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    solution = np.zeros(basis.shape[1])
    solution[used] = np.linalg.lstsq(basis[:, used], values, rcond=None)[0]
    return solution


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(m * phases), np.sin(m * phases)]
    return np.stack(columns, axis=1)


def fourier_value(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    harmonics = (coefficients.size - 1) // 2
    return fourier_basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


# cyclostationary phase noise
def phase_psd(isf, harmonic, offsets, baseband=None, dc=0.0):
    """One-sided phase PSD (rad^2/Hz) at each offset from one noise source over the cycle.

    isf holds the sensitivity (rad/C) at J evenly spaced phases of the cycle, starting at a
    rising zero, and harmonic the source's current PSD (A^2/Hz) into the same port at those
    phases and at m times the carrier, shape (J, M) for m = 1..M. The effective sensitivity is
    isf times the noise amplitude at each phase, and each of its harmonics folds the white noise
    around that multiple of the carrier. baseband is the PSD at each offset (1/f included) into a
    port whose sensitivity has the DC part dc (rad/C), shape (J, len(offsets)).
    """
    isf = np.asarray(isf, dtype=float)
    harmonic = np.asarray(harmonic, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    points = isf.size
    if isf.ndim != 1 or points < 4:
        raise NoiseError("the sensitivity needs four or more phases")
    if harmonic.ndim != 2 or harmonic.shape[0] != points:
        raise NoiseError("the harmonic noise does not match the phases")
    if harmonic.shape[1] >= points / 2:
        raise NoiseError("too many harmonics for the number of phases")
    arrays = [harmonic] if baseband is None else [harmonic, np.asarray(baseband, dtype=float)]
    for array in arrays:
        if np.any(array < 0) or not np.all(np.isfinite(array)):
            raise NoiseError("noise densities must be finite and not negative")
    if np.any(offsets <= 0):
        raise NoiseError("offsets must be positive")
    phase = 2 * np.pi * np.arange(points) / points
    folded = 0.0
    for m in range(1, harmonic.shape[1] + 1):
        coefficient = np.mean(isf * np.sqrt(harmonic[:, m - 1]) * np.exp(-1j * m * phase))
        folded += 2 * abs(coefficient) ** 2
    total = np.full(offsets.shape, folded)
    if baseband is not None:
        baseband = np.asarray(baseband, dtype=float)
        if baseband.shape != (points, offsets.size):
            raise NoiseError("the baseband noise does not match the phases and offsets")
        total = total + (dc * np.mean(np.sqrt(baseband), axis=0)) ** 2
    return total / (2 * np.pi * offsets) ** 2


def dbc(phase_density):
    """Single-sideband L(f) in dBc/Hz from a one-sided phase PSD."""
    phase_density = np.asarray(phase_density, dtype=float)
    if np.any(phase_density <= 0):
        raise NoiseError("phase density must be positive")
    return 10 * np.log10(phase_density / 2)


# integration
def integrate(frequencies, density, low, high):
    """Integral of a density from low to high, power law between the given points."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise NoiseError("frequencies and density must be equal 1-D arrays of two or more points")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("density must be finite and positive")
    if not frequencies[0] <= low < high <= frequencies[-1] * (1 + 1e-12):
        raise NoiseError(f"{low:g} to {high:g} Hz is outside the data")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequencies[:-1], frequencies[1:], density[:-1], density[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        start = s1 * (a / f1) ** slope
        if abs(slope + 1) < 1e-9:
            total += start * a * math.log(b / a)
        else:
            total += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def jitter_s(frequencies, phase_density, carrier, low, high):
    """rms jitter (s) of a carrier from its one-sided phase PSD integrated from low to high."""
    if carrier <= 0:
        raise NoiseError("carrier must be positive")
    return math.sqrt(integrate(frequencies, phase_density, low, high)) / (2 * math.pi * carrier)


# loop
def locked(loop, offsets, sources):
    """Output phase PSD of each source through the loop.

    sources maps a name to (kind, density): 'vco' a free-running phase PSD (rad^2/Hz),
    'pump' a current PSD (A^2/Hz), 'resistor' a voltage PSD in series with R (V^2/Hz), 'reference'
    a phase PSD at the detector input (rad^2/Hz).
    """
    transfers = {"vco": loop.from_vco, "pump": loop.from_pump, "resistor": loop.from_resistor,
                 "reference": loop.from_reference}
    offsets = np.asarray(offsets, dtype=float)
    result = {}
    for name, (kind, density) in sources.items():
        if kind not in transfers:
            raise NoiseError(f"unknown source kind {kind!r}")
        density = np.broadcast_to(np.asarray(density, dtype=float), offsets.shape)
        if np.any(density < 0) or not np.all(np.isfinite(density)):
            raise NoiseError(f"{name}: density must be finite and not negative")
        result[name] = np.abs(transfers[kind](offsets)) ** 2 * density
    return result


def shares(powers):
    """Share of each source in percent of the total."""
    total = sum(powers.values())
    if total <= 0:
        raise NoiseError("no noise power")
    return {name: 100 * value / total for name, value in powers.items()}


def windowed(frequencies, density, duty, at):
    """Average PSD of a noise current that flows only for a share duty of each cycle.

    The density's floor, its value at the highest frequency, is taken as white and scales with
    duty; the rest is 1/f noise, which does not change within a window, and scales with duty
    squared.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise NoiseError("frequencies and density must be equal 1-D arrays of two or more points")
    if np.any(np.diff(frequencies) <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("frequencies must rise and the density must be finite and positive")
    if not 0 < duty <= 1:
        raise NoiseError("duty must be in (0, 1]")
    at = np.asarray(at, dtype=float)
    total = np.exp(np.interp(np.log(at), np.log(frequencies), np.log(density)))
    floor = density[-1]
    return duty * floor + duty ** 2 * np.maximum(total - floor, 0.0)


def edge_phase_psd(jitter, rate):
    """Phase PSD (rad^2/Hz) at the detector of a white edge jitter sampled once a cycle."""
    if jitter < 0 or rate <= 0:
        raise NoiseError("jitter must not be negative and the rate must be positive")
    return (2 * math.pi * rate * jitter) ** 2 / (rate / 2)


def thermal(resistance, kelvin):
    return 4 * BOLTZMANN * kelvin * resistance


def push_sensitivity(edges, reference, push, first, charge):
    """DC part (rad/C) of the tail node's sensitivity from a push of charge held over whole cycles.

    The phase is read at the last edge before the push and at the last edge before the first
    kick, on the kicked copy against the quiet one, with the same sign as kick_response.
    """
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    count = min(edges.size, reference.size)
    if count < 10 or charge == 0:
        raise NoiseError("too few edges or no charge for the tail push")
    edges, reference = edges[:count], reference[:count]
    period = float(np.median(np.diff(reference)))
    before = np.searchsorted(reference, push) - 1
    after = np.searchsorted(reference, first) - 1
    if before < 0 or after <= before + 4:
        raise NoiseError("too few edges around the tail push")
    offset = edges - reference
    return -2 * np.pi * (offset[after] - offset[before]) / period / charge


def tuning_slope(points, centre):
    """Slope (Hz/V) at centre of a quadratic through three (vtune, GHz) points."""
    volts = np.array([point[0] for point in points], dtype=float) - centre
    freqs = np.array([point[1] for point in points], dtype=float) * 1e9
    if volts.size != 3 or len(set(np.round(volts, 6))) != 3:
        raise NoiseError("the tuning fit needs three distinct tuning voltages")
    if not np.all(np.isfinite(freqs)):
        raise NoiseError("the tuning points hold nan or inf")
    return float(np.polyfit(volts, freqs, 2)[1])


def selector(values):
    """pwl table of v(select) that takes each value at its own bias point 0, 1, 2 ..."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError("a hold needs one finite value at each bias point")
    if values.size == 1:
        values = np.repeat(values, 2)
    return "pwl(v(select), " + ", ".join(f"{index}, {value:.6g}" for index, value in enumerate(values)) + ")"


def choice(values):
    """Parameter expression that takes the value of the bias point selected by the parameter point."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError("a hold needs one finite value at each point")
    return "{" + "+".join(f"{value:.6g}*(point=={index})" for index, value in enumerate(values)) + "}"


# bias nodes
def cycle_means(time, wave, edges):
    """Mean of a wave over each cycle between consecutive edges."""
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)])
    return np.diff(np.interp(edges, time, running)) / np.diff(edges)


def bias_sensitivity(time, pushed, quiet, waves, start):
    """DC frequency sensitivity (Hz/V) of each bias node from pushes on a copy of the oscillator.

    pushed and quiet are the rising zeros of the pushed copy and of a quiet copy solved on the same
    time steps, and waves maps each node to its pair of voltages (pushed copy, quiet copy) on the
    time grid. Each copy's node voltage is averaged over its own cycles, which drops the swing at
    the carrier however far the copies drift apart. Over each cycle from start on, the phase the
    pushed copy gains is 2 pi times the period times the sum over the nodes of sensitivity times
    the change of the node's mean, so the pushes may overlap in time. Returns the sensitivities and
    the fit's rms residual (rad).
    """
    time = np.asarray(time, dtype=float)
    pushed = np.asarray(pushed, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    count = min(pushed.size, quiet.size)
    if count < 10 or not waves:
        raise NoiseError("too few edges or no pushed nodes")
    pushed, quiet = pushed[:count], quiet[:count]
    period = float(np.median(np.diff(quiet)))
    offset = pushed - quiet
    if np.any(np.abs(offset) > period / 2):
        raise NoiseError("the pushed and quiet oscillators lost step: pushes too large")
    first = int(np.searchsorted(quiet, start))
    if count - 1 - first < 2 * len(waves):
        raise NoiseError(f"{count - 1 - first} cycles cannot fit {len(waves)} sensitivities")
    gained = -2 * np.pi * np.diff(offset[first:]) / period

    # change of each node's mean over each cycle, each copy over its own cycle
    columns = []
    for node, pair in waves.items():
        if len(pair) != 2:
            raise NoiseError(f"{node}: needs the pushed and the quiet copy's voltage")
        pair = [np.asarray(wave, dtype=float) for wave in pair]
        if any(wave.shape != time.shape or not np.all(np.isfinite(wave)) for wave in pair):
            raise NoiseError(f"{node}: the voltage does not match the time grid")
        change = cycle_means(time, pair[0], pushed[first:]) - cycle_means(time, pair[1], quiet[first:])
        columns.append(2 * np.pi * np.diff(quiet[first:]) * change)
    matrix = np.stack(columns, axis=1)
    if np.linalg.matrix_rank(matrix) < len(waves):
        raise NoiseError("two pushed nodes moved together: their sensitivities cannot be told apart")
    solution = np.linalg.lstsq(matrix, gained, rcond=None)[0]
    residual = float(np.sqrt(np.mean((matrix @ solution - gained) ** 2)))
    return dict(zip(waves, solution)), residual


def baseband_phase_psd(amplitudes, offsets):
    """One-sided phase PSD (rad^2/Hz) from a frequency noise (Hz/rtHz) at bias points of the cycle.

    amplitudes has shape (points, offsets). One source moves the frequency the same way at every
    point of the cycle, so its amplitudes add before they are squared.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if amplitudes.ndim != 2 or amplitudes.shape[1] != offsets.size:
        raise NoiseError("the frequency noise does not match the offsets")
    if np.any(amplitudes < 0) or not np.all(np.isfinite(amplitudes)) or np.any(offsets <= 0):
        raise NoiseError("frequency noise must be finite and not negative, offsets positive")
    return np.mean(amplitudes, axis=0) ** 2 / offsets ** 2


def figure_of_merit(phase_density, carrier, offset, power):
    """Oscillator FoM (dB) from the one-sided phase PSD at an offset and the power (W)."""
    if carrier <= 0 or offset <= 0 or power <= 0:
        raise NoiseError("carrier, offset and power must be positive")
    return -dbc(phase_density) + 20 * math.log10(carrier / offset) - 10 * math.log10(power / 1e-3)


def tone_deviation(edges, tone):
    """Peak frequency deviation (Hz) at a tone frequency from the rising zeros of an oscillator.

    The period between zeros is fitted by a mean, a drift and a sine and cosine at the tone over
    whole periods of the tone.
    """
    edges = np.asarray(edges, dtype=float)
    if tone <= 0 or edges.size < 10:
        raise NoiseError("too few edges or no tone")
    span = edges[-1] - edges[0]
    whole = math.floor(span * tone)
    if whole < 1:
        raise NoiseError("the edges do not span one period of the tone")
    edges = edges[edges <= edges[0] + whole / tone]
    middle = (edges[1:] + edges[:-1]) / 2
    frequency = 1 / np.diff(edges)
    phase = 2 * np.pi * tone * middle
    basis = np.stack([np.ones_like(middle), middle - middle.mean(), np.cos(phase), np.sin(phase)], axis=1)
    solution = np.linalg.lstsq(basis, frequency, rcond=None)[0]
    return float(math.hypot(solution[2], solution[3]))
