#!/usr/bin/env python3
"""Closed loop from preset codes"""

import argparse
import csv
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from fujclk import measure, pll  # noqa: E402
from fujclk.pll import T_REF, say  # noqa: E402

START_ERROR = 350e-12
CHECK_ERROR = 15e-12
CHECK_CYCLES = 10
TUNE_STOP = 17e-9
TUNE_WINDOW = 8e-9
TUNE_SHIFT = 4e-3
KICK_GUESS = 15e-3
KICK_SPAN = 6e-9


def cpu_used():
    """CPU seconds of this script and its simulations so far."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def tune_run(bench, preset):
    """Filter state at which the whole deck runs at 5.0 GHz when the loop closes.

    Two things move the whole deck off the preset found on the oscillator alone: the
    varactors push charge onto the small capacitor C2 as the tank starts, which then leaks
    into C1 with a time constant near 12 ns, and the loads and supplies of the whole IP pull
    the frequency by a few hundred ppm. Both would show as a phase drift of several ps a
    cycle in the ten cycles. This open-loop run measures the frequency, and the closed-loop
    runs start C1 at the voltage that gives 5.0 GHz.

    Every run starts C2 15 mV below C1, near the kick at every corner, and this one starts C1
    4 mV below the preset. The whole IP's frequency depends on more than vtune alone while C2
    relaxes, so the closed runs must start in the same shape as the run that reads the lock.
    With C2 started at C1 here the lock came out about 1 mV low at typical.

    The same run gives the whole IP's offset from the oscillator alone, which the model takes:
    its frequency less the preset's tuning curve at C1's mean over the window. C1 is used, not
    vtune, because C2 still carries the kick there and the whole IP's frequency follows vtune by
    more than Kvco while it relaxes. Read at vtune's mean, the offset left the model 1.1 mV low
    of the whole deck's lock at typical.
    """
    before = cpu_used()
    shifted = preset["vtune"] - TUNE_SHIFT
    _, table = pll.run_top(bench, "loop_tune", preset, shifted - KICK_GUESS, shifted, tune_stop=TUNE_STOP)
    time = table["time"]
    split = table["vtune"] - table["zero"]
    split -= split[0]
    early = time < KICK_SPAN
    kick = float(split[early][np.argmax(np.abs(split[early]))])
    window = time > TUNE_STOP - TUNE_WINDOW
    freq = measure.frequency(time[window], table["ckp"][window], bench.vdd / 2)
    held = pll.window_mean(time, table["vtune"], TUNE_STOP - TUNE_WINDOW, time[-1])
    lock = shifted - (freq - pll.F_TARGET) / preset["kvco"]
    say(f"tune run: start-up kick {kick * 1e3:+.1f} mV on C2, {freq / 1e9:.5f} GHz at vtune {held:.4f} V "
        f"from C1 at {shifted:.4f} V, so 5.0 GHz from C1 at {lock:.4f} V")
    if abs(lock - preset["vtune"]) > 0.05:
        raise pll.BenchError(f"the whole deck needs vtune {lock:.3f} V, over 50 mV from the preset")

    # offset of the whole IP over the oscillator alone at the same C1 voltage
    filter_state = pll.window_mean(time, table["zero"], TUNE_STOP - TUNE_WINDOW, time[-1])
    away = filter_state - preset["vcentre"]
    alone = preset["fcentre"] + preset["kvco"] * away + preset["kcurve"] * away ** 2
    offset = freq - alone
    say(f"tune run: the whole IP runs {offset / 1e6:+.2f} MHz from the oscillator alone "
        f"({alone / 1e9:.5f} GHz at C1's mean of {filter_state:.4f} V)")

    # scale fb's first half period to 5.0 GHz for the closed runs
    fall, rise = pll.first_rise(table, bench.vdd)
    return {"vtune": lock - KICK_GUESS, "zero": lock, "lock": lock, "kick": kick, "offset": offset,
            "fall_to_rise": (rise - fall) * freq / pll.F_TARGET, "cpu": cpu_used() - before}


def closed_run(bench, preset, state, label, error, cycles, last_span=0.3e-9):
    """The whole deck from reset, closed `error` from lock, for `cycles` reference cycles.

    The deck runs open until fb first falls after the divider release, then places the first
    reference edge `error` after the rise that follows, less the reference net's measured lag,
    and releases the detector and the pump 1 ns before that rise. The run ends `last_span`
    after the reference edge that follows the last cycle.
    """
    before = cpu_used()
    log, table = pll.run_top(bench, label, preset, state["vtune"], state["zero"], error=error, cycles=cycles,
                              last_span=last_span, fall_to_rise=state["fall_to_rise"])
    start = pll.placed(log)
    _, rise = pll.first_rise(table, bench.vdd)
    say(f"{label}: first fb rise {(rise - start['first_fb']) * 1e12:+.1f} ps from its aim")
    start["latency"] = rise - pll.DIV_RELEASE
    time = table["time"]
    later = time > pll.DIV_RELEASE
    start["edge"] = float(np.mean(pll.rise_times(time[later], table["fb"][later], 0.1 * bench.vdd, 0.9 * bench.vdd)))
    start["cpu"] = cpu_used() - before
    say(f"{label}: divider latency {start['latency'] * 1e9:.4f} ns, reference lag {start['ref_lag'] * 1e12:.1f} ps, "
        f"fb edge {start['edge'] * 1e12:.1f} ps")
    return table, start


def write_trace(path, ref, errors, vtune):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "phase_error_ps", "vtune_v"])
        for when, error, volts in zip(ref, errors, vtune):
            writer.writerow([f"{when * 1e6:.5f}", f"{error * 1e12:.2f}", f"{volts:.5f}"])


def settle_figures(table, vdd, close, folder, label, least=12):
    """Phase errors after the close, written to lock.csv, and the time to settle within 20 ps."""
    ref, errors, _ = pll.phase_trace(table, vdd, close, least=least)
    vtune = np.interp(ref, table["time"], table["vtune"])
    write_trace(folder / "lock.csv", ref, errors, vtune)
    for cycle in range(0, errors.size, max(1, errors.size // 10)):
        say(f"{label} cycle {cycle}: {errors[cycle] * 1e12:+.1f} ps, vtune {vtune[cycle]:.4f} V")
    outside = np.nonzero(np.abs(errors) > 20e-12)[0]
    if not outside.size:
        settled = 0.0
    elif outside[-1] + 1 < ref.size:
        settled = ref[outside[-1] + 1] - ref[0]
    else:
        settled = float("inf")
    return ref, errors, settled


def loop_figures(table, vdd, close, ref, errors, last):
    """Count, sign, fb edge and supply ripple of a whole-deck run, the last `last` cycles for edge and ripple."""
    time = table["time"]
    fb = measure.crossings(time, table["fb"], vdd / 2, "rise")
    fb = fb[fb > close - T_REF / 2]
    clock = measure.crossings(time, table["ckp"], vdd / 2, "rise")
    counts = pll.cycles_between(clock, fb)
    vtune = pll.samples_before(time, table["vtune"], ref)
    window = time > ref[-last] - T_REF / 2
    edges = pll.rise_times(time[window], table["fb"][window], 0.1 * vdd, 0.9 * vdd)
    supply = table["vdda"] - table["vssa"]
    return {
        "counts": counts,
        "correction": pll.correction_sign(errors, pll.pulse_steps(time, table["vtune"], ref, errors)),
        "fb_edge": float(np.max(edges)),
        "ripple": pll.peak_to_peak(time, supply, ref[-last] - T_REF / 2, time[-1]),
        "vco": measure.frequency(time[time > close], table["ckp"][time > close], vdd / 2),
        "vtune": vtune,
    }


def compare_model(bench, preset, state, start, capacitance, errors):
    """Run the behavioural model from the transistors' start and compare cycle by cycle.

    The model takes the tuning curve that the presets measured on the transistor oscillator at
    the lock band and tail code, moved by the whole IP's offset from the tune run, and the
    divider latency and fb edge of the whole deck, so only the pump, detector and filter are
    measured again. It is started at its own lock voltage, and again at the transistors' C1
    voltage at lock. The two differ by what the offset leaves unexplained.
    """
    try:
        from fujclk import model
    except ImportError as exc:
        raise pll.BenchError(f"the behavioural model cannot be loaded ({exc})") from exc
    failure = getattr(model, "ModelError", RuntimeError)
    series = {}
    try:
        say("model: fitting the pump, detector and filter at this corner")
        tuning = {name: preset[name] for name in ("fcentre", "vcentre", "kvco", "kcurve")}
        tuning["fcentre"] += state["offset"]
        fit = model.fit_lock(bench, preset["band"], preset["tail"], tuning, start["latency"], start["edge"],
                             capacitance)
        say(f"model: vtune at lock {fit['vtune']:.4f} V in the model, {state['lock']:.4f} V on the whole deck "
            f"({(fit['vtune'] - state['lock']) * 1e3:+.1f} mV), with the whole IP's offset of "
            f"{state['offset'] / 1e6:+.2f} MHz")
        for name, vtune in (("start", fit["vtune"]), ("held", state["lock"])):
            say(f"model: {errors.size} cycles from {errors[0] * 1e12:+.1f} ps, band {preset['band']}, "
                f"tail {preset['tail']}, vtune {vtune:.4f} V")
            _, predicted = model.run_from_state(bench, fit, preset["band"], preset["tail"], vtune,
                                                float(errors[0]), errors.size)
            series[name] = np.asarray(predicted, dtype=float)
    except failure as exc:
        raise pll.BenchError(f"model: {exc}") from exc
    say(f"cycle  transistors (ps)  model at {fit['vtune']:.4f} V (ps)  model at {state['lock']:.4f} V (ps)")
    for cycle, error in enumerate(errors):
        others = [f"{series[name][cycle] * 1e12:+9.1f}" if cycle < series[name].size else "     none"
                  for name in ("start", "held")]
        say(f"{cycle:5d}  {error * 1e12:+16.1f}  {others[0]:>25}  {others[1]:>25}")
    return (pll.model_error_pct(errors, series["start"], errors[0]),
            pll.model_error_pct(errors, series["held"], errors[0]), fit["vtune"])


def fitted_settling(bench, preset, start, capacitance, settle_us):
    """Settle from the start error around the fitted oscillator and dividers."""
    before = cpu_used()
    first_fb = pll.DIV_RELEASE + start["latency"]
    close = first_fb - 1e-9
    ref_delay = (first_fb + START_ERROR - start["ref_lag"]) % T_REF
    stop = close + settle_us * 1e-6
    say(f"settling run, fitted oscillator and dividers with fb's {start['edge'] * 1e12:.0f} ps edge: "
        f"{stop * 1e6:.2f} us, reference {START_ERROR * 1e12:.0f} ps late")
    fitted = {**preset, "latency": start["latency"], "edge": start["edge"]}
    table = pll.settling(bench, fitted, capacitance, close, ref_delay, stop)
    _, errors, settled = settle_figures(table, bench.vdd, close, bench.folder, "settle")
    return errors, settled, cpu_used() - before


def main():
    parser = argparse.ArgumentParser(description="Closed-loop settling of the IP from preset codes.")
    parser.add_argument("--whole", action="store_true",
                        help="settle the whole transistor deck instead of the fitted oscillator and dividers")
    parser.add_argument("--settle-us", type=float, help="simulated time after the loop closes "
                        "(default 0.75 us with the fitted oscillator, 0.8 us for the whole deck)")
    args = parser.parse_args()
    settle_us = args.settle_us or (0.8 if args.whole else 0.75)

    try:
        bench = pll.Bench()
        vdd = bench.vdd
        say(f"loop bench at {bench.corner}" + (", powering up from pd" if bench.from_pd else ""))

        # find the presets and fit the oscillator at this corner
        preset = pll.presets(bench)
        capacitance = pll.vtune_capacitance(bench, preset["band"], preset["tail"], preset["vtune"])
        preset_cpu = cpu_used()
        say(f"tuning pin {capacitance * 1e15:.0f} fF, presets took {preset_cpu:.0f} s of CPU")

        # tune the whole deck open, then close it near lock or from the start error
        state = tune_run(bench, preset)
        if args.whole:
            cycles, error, label = int(settle_us * 1e-6 / T_REF), START_ERROR, "loop_whole"
        else:
            cycles, error, label = CHECK_CYCLES, CHECK_ERROR, "loop_cycles"
        say(f"whole transistor deck: {cycles} reference cycles from {error * 1e12:+.0f} ps")
        table, start = closed_run(bench, preset, state, label, error, cycles, 3e-9 if args.whole else 0.3e-9)
        if args.whole:
            ref, errors, settled = settle_figures(table, vdd, start["close"], bench.folder, "whole",
                                                  least=min(12, cycles))
            ref, errors = ref[:cycles], errors[:cycles]
        else:
            ref, errors, _ = pll.phase_trace(table, vdd, start["close"], least=CHECK_CYCLES)
            ref, errors = ref[:CHECK_CYCLES], errors[:CHECK_CYCLES]
        last = min(CHECK_CYCLES, errors.size)
        found = loop_figures(table, vdd, start["close"], ref, errors, last)
        if not args.whole:
            for cycle, (value, volts) in enumerate(zip(errors, found["vtune"])):
                say(f"transistor cycle {cycle}: {value * 1e12:+.1f} ps, vtune {volts:.5f} V")
        say(f"oscillator cycles between feedback edges: {sorted(set(found['counts'].tolist()))}")

        # figures of the whole deck
        if args.whole:
            measure.emit("start_error_ps", abs(errors[0]) * 1e12)
            measure.emit("phase_error_ps", pll.stats_last(errors, last) * 1e12)
            measure.emit("settle_us", settled * 1e6 if np.isfinite(settled) else 99.0)
        else:
            measure.emit("check_start_ps", abs(errors[0]) * 1e12)
            measure.emit("check_error_ps", float(np.max(np.abs(errors))) * 1e12)
        measure.emit("fb_count_min", found["counts"].min())
        measure.emit("fb_count_max", found["counts"].max())
        measure.emit("correction_sign", found["correction"])
        measure.emit("fb_edge_ps", found["fb_edge"] * 1e12)
        measure.emit("vdda_ripple_mv", found["ripple"] * 1e3)
        measure.emit("vco_ghz", found["vco"] / 1e9)
        measure.emit("vtune_lock_v", state["lock"])
        measure.emit("kick_mv", state["kick"] * 1e3)
        measure.emit("cpu_s", start["cpu"])
        measure.emit("tune_cpu_s", state["cpu"])
        measure.emit("preset_cpu_s", preset_cpu)

        # settle around the fitted oscillator
        if not args.whole:
            settle_errors, settled, settle_cpu = fitted_settling(bench, preset, start, capacitance, settle_us)
            measure.emit("start_error_ps", abs(settle_errors[0]) * 1e12)
            measure.emit("phase_error_ps", pll.stats_last(settle_errors) * 1e12)
            measure.emit("settle_us", settled * 1e6 if np.isfinite(settled) else 99.0)
            measure.emit("settle_cpu_s", settle_cpu)
        measure.emit("band", preset["band"])
        measure.emit("tail_code", preset["tail"])
        measure.emit("vtune_start_v", preset["vtune"])
        measure.emit("kvco_mhz_v", preset["kvco"] / 1e6)

        # the behavioural model from the transistors' start
        before = cpu_used()
        agreement, held, model_lock = compare_model(bench, preset, state, start, capacitance, errors)
        measure.emit("model_error_pct", agreement)
        measure.emit("model_error_held_pct", held)
        measure.emit("model_vtune_lock_v", model_lock)
        measure.emit("offset_mhz", state["offset"] / 1e6)
        measure.emit("model_cpu_s", cpu_used() - before)
        measure.emit("total_cpu_s", cpu_used())
    except (pll.BenchError, measure.MeasureError) as exc:
        pll.fail(str(exc))


if __name__ == "__main__":
    main()
