#!/usr/bin/env python3
"""Varactor bias network noise"""

import importlib.util
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fujclk import measure, noise  # noqa: E402
from fujclk.bench import Bench, BenchError, printed, say  # noqa: E402

PIECES = 5
GATE_NODES = [f"xosc.xvco.xcore.{side}{piece}" for piece in range(1, PIECES + 1) for side in ("gp", "gn")]
GAIN_STOP = 8e-9
OFFSET_HZ = 1e6
L_DIFF = 1.2e-9
# Offsets outside this range are rerun with a scaled current: small ones drown in the frequency
# read-out, large ones bend the varactor curve.
OFFSET_RANGE = (0.015, 0.06)
OFFSET_AIM = 0.03
FIRST_INJECT = 1e-6
PUSH_STEP = 0.02
# Elements of vco_core that make up the bias network, by instance name
NETWORK = re.compile(r"xcore\.x(rl\d|rp\d|rn\d|dc\d)")


def noise_script():
    """benches/noise.py as a module, for its oscillator runs and search."""
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# measurements
def cycle_mean(time, wave, edges):
    """Mean of wave over the whole cycles between the first and last edge."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise BenchError("time and wave must be equal 1-D arrays")
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise BenchError("need two edges inside the trace")
    inside = (time > edges[0]) & (time < edges[-1])
    t = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    v = np.concatenate([[np.interp(edges[0], time, wave)], wave[inside], [np.interp(edges[-1], time, wave)]])
    return float(np.trapezoid(v, t) / (edges[-1] - edges[0]))


def piece_gains(shifts, deltas):
    """Gain of each piece's gate (Hz/V, one gate) from runs that each push one piece.

    shifts[r] holds the mean shift (V) of every piece's two gates in run r, summed over the two
    sides, and deltas[r] the frequency shift (Hz). A push on one piece moves its neighbours' taps
    a little too, so the gains come from the whole set of runs at once.
    """
    shifts = np.asarray(shifts, dtype=float)
    deltas = np.asarray(deltas, dtype=float)
    if shifts.ndim != 2 or shifts.shape[0] != shifts.shape[1] or deltas.shape != (shifts.shape[0],):
        raise BenchError("the gate shifts must be square, one row a run, with one frequency shift a run")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(deltas))):
        raise BenchError("the gate or frequency shifts hold nan or inf")
    if np.linalg.cond(shifts) > 1e3:
        raise BenchError("the runs do not separate the pieces")
    return np.linalg.solve(shifts, deltas)


def offset_phase_psd(deviation_density, offset):
    """One-sided phase PSD (rad^2/Hz) of a frequency noise (Hz/rtHz) at an offset."""
    if offset <= 0 or deviation_density < 0:
        raise BenchError("the offset must be positive and the density not negative")
    return deviation_density ** 2 / offset ** 2


def carrier_phase_psd(current_density, carrier, swing, offset, inductance=L_DIFF):
    """One-sided phase PSD (rad^2/Hz) of a differential current noise (A/rtHz) into the tank at the carrier.

    The tank's sensitivity is taken as a sine of peak 1/q_max, with q_max the differential
    tank capacitance times the differential peak swing (two sides of `swing` each).
    """
    if min(carrier, swing, offset, inductance) <= 0 or current_density < 0:
        raise BenchError("carrier, swing, offset and inductance must be positive")
    capacitance = 1 / ((2 * math.pi * carrier) ** 2 * inductance)
    charge = capacitance * 2 * swing
    return current_density ** 2 / (2 * charge ** 2) / (2 * math.pi * offset) ** 2


def noise_plot(path, frequency):
    """Density (V/rtHz) of every element in a one-point noise plot at the given frequency.

    Resistors are named onoise_r.<path> and MOSFETs onoise.m.<path>, each with parts after a
    further dot or underscore. The parts are left out, and the elements must add up to the total.
    """
    table = noise.read_raw(path)
    if "frequency" not in table or table["frequency"].size != 1:
        raise BenchError(f"{path}: not a one-point noise plot")
    found = float(np.real(table["frequency"][0]))
    if not math.isclose(found, frequency, rel_tol=1e-6):
        raise BenchError(f"{path}: holds {found:.6g} Hz, not {frequency:.6g} Hz")
    if "onoise_spectrum" not in table:
        raise BenchError(f"{path}: no onoise_spectrum")
    names = [name for name in table
             if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
    known = set(names)
    elements = {name[len("onoise") + 1:]: float(abs(table[name][0])) for name in names
                if not any(name[:index] in known for index, letter in enumerate(name)
                           if letter in "._" and index > len("onoise"))}
    if not elements:
        raise BenchError(f"{path}: no element contributions")
    total = float(abs(table["onoise_spectrum"][0]))
    if not math.isclose(sum(value ** 2 for value in elements.values()), total ** 2, rel_tol=0.01):
        raise BenchError(f"{path}: the elements do not add up to onoise_spectrum")
    return elements


def network_part(densities):
    """Sum of the squared densities of the bias network's elements, and those elements."""
    chosen = {name: value ** 2 for name, value in densities.items() if NETWORK.search(name)}
    if not chosen:
        raise BenchError("no element of the bias network in the noise plot")
    return sum(chosen.values()), chosen


# runs
def gain_run(bench, includes, lock, piece, inject, supply_step=0.0, label=None):
    """Frequency (Hz), swing a side (V), the ten gates' cycle means and the die's vdda (V) of one run."""
    bench.run_deck("varbias_gain.sp", label or f"gain{piece}", params={
        "band": lock["band"], "tail": lock["tail"], "vtune": round(lock["vtune"], 4),
        "stop": GAIN_STOP, "piece": piece, "inject": inject, "supply_step": supply_step}, includes=includes)
    table = bench.table("varbias_gain.txt", ["vdda", "tank_p", "tank_n"] + GATE_NODES)
    keep = table["time"] > GAIN_STOP / 2
    time = table["time"][keep]
    difference = table["tank_p"][keep] - table["tank_n"][keep]
    edges = noise.rising_zeros(time, difference)
    frequency = measure.frequency(time, difference, 0.0)
    swing = measure.amplitude(time, table["tank_p"][keep])
    means = np.array([cycle_mean(time, table[node][keep], edges) for node in GATE_NODES])
    return frequency, swing, means, cycle_mean(time, table["vdda"][keep], edges)


def main():
    bench = Bench()
    noise_bench = noise_script()
    oscillator = noise_bench.Oscillator(bench)
    includes = noise_bench.OSCILLATOR
    say(f"varbias at {bench.corner}, {bench.vdd} V")

    # find the lock point as the noise bench does
    lock = noise_bench.search(oscillator)

    # push each piece's gates and read the frequency
    base, swing, base_means, base_vdda = gain_run(bench, includes, lock, 0, 0.0)
    say(f"lock point: {base / 1e9:.4f} GHz, {swing * 1e3:.0f} mV a side")
    shifts, deltas = [], []
    for piece in range(1, PIECES + 1):
        inject = FIRST_INJECT
        for _ in range(3):
            frequency, _, means, _ = gain_run(bench, includes, lock, piece, inject)
            own = (means - base_means)[2 * piece - 2:2 * piece].mean()
            if OFFSET_RANGE[0] <= abs(own) <= OFFSET_RANGE[1]:
                break
            if own == 0:
                raise BenchError(f"piece {piece}: the injected current does not move its gates")
            inject *= OFFSET_AIM / abs(own)
        else:
            raise BenchError(f"piece {piece}: no current gave a gate offset inside {OFFSET_RANGE} V")
        moved = means - base_means
        shifts.append([moved[2 * k] + moved[2 * k + 1] for k in range(PIECES)])
        deltas.append(frequency - base)
        say(f"piece {piece}: {inject * 1e6:.2f} uA moves its gates {own * 1e3:.1f} mV "
            f"and the frequency {(frequency - base) / 1e6:+.3f} MHz")
    gains = piece_gains(shifts, deltas)
    for piece, gain in enumerate(gains, 1):
        say(f"piece {piece}: {gain / 1e6:.1f} MHz/V a gate")
    say(f"all gates together: {2 * gains.sum() / 1e6:.0f} MHz/V")

    # step vdda for the whole oscillator's pushing
    pushed, _, _, pushed_vdda = gain_run(bench, includes, lock, 0, 0.0, PUSH_STEP, "push")
    push_total = (pushed - base) / (pushed_vdda - base_vdda)
    say(f"vdda {(pushed_vdda - base_vdda) * 1e3:.1f} mV higher: {(pushed - base) / 1e6:+.3f} MHz")

    # read the network's noise and the supply pushing through the gates
    params = {"band": lock["band"], "tail": lock["tail"], "vtune": round(lock["vtune"], 4),
              "f0": base, "fm": OFFSET_HZ}
    params |= {f"gain{piece}": gain for piece, gain in enumerate(gains, 1)}
    log = bench.run_deck("varbias_noise.sp", params=params, includes=includes)
    offset_total, offset_parts = network_part(noise_plot(bench.folder / "varbias_offset.raw", OFFSET_HZ))
    carrier_total, carrier_parts = network_part(noise_plot(bench.folder / "varbias_carrier.raw", base))
    offset_psd = offset_phase_psd(math.sqrt(offset_total), OFFSET_HZ)
    carrier_psd = carrier_phase_psd(math.sqrt(carrier_total), base, swing, OFFSET_HZ)

    # split the offset part into ladder and gate resistors
    groups = {}
    for name, value in offset_parts.items():
        group = "gate" if re.search(r"xcore\.xr[pn]\d", name) else "ladder"
        groups[group] = groups.get(group, 0.0) + value
    for group, value in sorted(groups.items()):
        say(f"{group} resistors at {OFFSET_HZ / 1e6:.0f} MHz: "
            f"{noise.dbc(offset_phase_psd(math.sqrt(value), OFFSET_HZ)):.1f} dBc/Hz")
    largest = sorted(offset_parts, key=lambda name: -offset_parts[name])[:3]
    say("largest at the offset: " + ", ".join(f"{name} {100 * offset_parts[name] / offset_total:.0f} %"
                                              for name in largest))
    say(f"{len(offset_parts)} network elements counted")

    # print the figures
    measure.emit("varbias_offset_dbc", noise.dbc(offset_psd))
    measure.emit("varbias_carrier_dbc", noise.dbc(carrier_psd))
    measure.emit("varbias_dbc", noise.dbc(offset_psd + carrier_psd))
    for group, value in sorted(groups.items()):
        measure.emit(f"varbias_{group}_dbc", noise.dbc(offset_phase_psd(math.sqrt(value), OFFSET_HZ)))
    measure.emit("gates_mhz_v", 2 * gains.sum() / 1e6)
    measure.emit("push_dc_mhz_v", printed(log, "push_dc") / 1e6)
    measure.emit("push_offset_mhz_v", printed(log, "push_offset") / 1e6)
    measure.emit("push_total_mhz_v", push_total / 1e6)
    measure.emit("band_lock", lock["band"])
    measure.emit("vtune_lock_v", lock["vtune"])
    measure.emit("swing_mv", swing * 1e3)
    say(f"varbias: {bench.cpu_s:.0f} s of ngspice CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, noise.NoiseError) as error:
        print(f"varbias failed: {error}", file=sys.stderr)
        sys.exit(1)
