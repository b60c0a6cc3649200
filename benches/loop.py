#!/usr/bin/env python3
"""Closed loop from preset codes"""

import argparse
import csv
import os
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
VCO_START = 5e-9
POWER_UP = 0.1e-9
LATENCY_SPAN = 12e-9
TUNE_SPAN = 12e-9
TUNE_WINDOW = 8e-9
KICK_SPAN = 6e-9


def cpu_used():
    """CPU seconds of this script and its simulations so far."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def power_up():
    """True where the whole deck must power up from pd.

    With pd low at t = 0 the buffers park the clocks at their trip point, the divider flops have
    no defined state, and the whole deck finds no operating point at ff_1v89_m40C, so there it
    starts in power-down. The other corners start from their operating point with pd low,
    because a power-up from pd left the whole deck 22 MHz low at the end of the tune run at
    tt_1v80_27C, while the bank rail was still settling.
    """
    return os.environ.get("SIGNOFF_PROCESS") == "ff"


def controls(vdd, close, from_pd=False):
    """Release the dividers, then at `close` the detector and the pump."""
    steps = {}
    if from_pd:
        steps["pd"] = pll.steps("pd", [(0, 1), (POWER_UP, 0)], vdd)
    return {
        **steps,
        "div_rst": pll.steps("div_rst", [(0, 1), (VCO_START, 0)], vdd),
        "pfd_rst": pll.steps("pfd_rst", [(0, 1), (close, 0)], vdd),
        "hold": pll.steps("hold", [(0, 1), (close, 0)], vdd),
    }


def timing(start, error):
    """Release of the detector and the reference delay that give a first error `error`."""
    first_fb = VCO_START + start["latency"]
    return first_fb - 1e-9, (first_fb + error - start["ref_lag"]) % T_REF


def whole_deck(bench, preset, state, close, ref_delay):
    vdd = bench.vdd
    from_pd = power_up()
    body = pll.top(vdd, preset["band"], preset["tail"], controls(vdd, close, from_pd), ref_delay, samplers=False)
    filter_nodes = pll.filter_ic(bench, state["zero"])
    body += f".ic v(xdut.vtune)={state['vtune']:.5f} {filter_nodes}\n"
    if from_pd:
        # start the slow nodes where pd leaves them far off
        # The pump's follower needs about 80 ns to bring its 10 pF dummy to vtune, and the bank rail
        # (10 pF behind about 13 kOhm) settles at two thirds of vdda with a time constant near 130 ns.
        body += f".ic v(xdut.xcp.dummy)={state['vtune']:.5f} v(xdut.vbank)={2 * vdd / 3:.4f}\n"
    return body


def tune_run(bench, preset):
    """Filter state at which the whole deck runs at 5.0 GHz when the loop closes.

    Two things move the whole deck off the preset found on the oscillator alone: the
    varactors push charge onto the small capacitor C2 as the tank starts, which then leaks
    into C1 with a time constant near 12 ns, and the loads and supplies of the whole IP pull
    the frequency by a few hundred ppm. Both would show as a phase drift of several ps a
    cycle in the ten cycles. This open-loop run measures both, and the closed-loop runs
    start C1 at the voltage that gives 5.0 GHz and C2 below it by the start-up kick.
    """
    vdd = bench.vdd
    stop = VCO_START + TUNE_SPAN
    start = {"vtune": preset["vtune"], "zero": preset["vtune"]}
    waves = ["v(xdut.vtune)", "v(xdut.xfilter.zero)", "v(xdut.ckp)"]
    table = bench.run("loop_tune", whole_deck(bench, preset, start, stop + 1e-9, T_REF / 2), waves,
                      f"tran 1p {stop:.4e} 0 {pll.MAXSTEP:.1e}", klu=False)
    time = table["time"]
    split = table["v_xdut_vtune"] - table["v_xdut_xfilter_zero"]
    early = time < KICK_SPAN
    kick = float(split[early][np.argmax(np.abs(split[early]))])
    window = time > stop - TUNE_WINDOW
    freq = measure.frequency(time[window], table["v_xdut_ckp"][window], vdd / 2)
    held = float(np.trapezoid(table["v_xdut_vtune"][window], time[window]) / (time[window][-1] - time[window][0]))
    lock = held - (freq - pll.F_TARGET) / preset["kvco"]
    say(f"tune run took {bench.cpu_s:.0f} s of CPU: start-up kick {kick * 1e3:+.1f} mV on C2, "
        f"{freq / 1e9:.5f} GHz at vtune {held:.4f} V, so 5.0 GHz at {lock:.4f} V")
    if abs(lock - preset["vtune"]) > 0.05:
        raise pll.BenchError(f"the whole deck needs vtune {lock:.3f} V, over 50 mV from the preset")
    return {"vtune": lock - kick, "zero": lock, "lock": lock, "kick": kick, "cpu": bench.cpu_s}


def whole_run(bench, preset, state, label, error, cycles):
    """The whole deck from reset, closed `error` from lock once its first fb edge is seen.

    The run stops at the first fb edge after the divider release, then places the next
    reference edge `error` after the next fb edge and releases the detector and the pump 1 ns
    before it. Placing them in the same run, rather than from a latency predicted by another
    deck, keeps the start error within a picosecond of its aim at every corner. Until then
    the reference runs from 1 ns so that its lag behind its source can be measured.
    """
    vdd = bench.vdd
    lead = 1e-9
    limit = VCO_START + LATENCY_SPAN + (cycles + 2) * T_REF
    body = whole_deck(bench, preset, state, limit, lead)
    analysis = f"""stop when time > {VCO_START + 0.2e-9:.4e}
tran 1p {limit:.4e} 0 {pll.MAXSTEP:.1e}
delete all
stop when v(fb) < {0.2 * vdd:.3f}
resume
delete all
stop when v(fb) > {0.8 * vdd:.3f}
resume
delete all
meas tran first_fb when v(fb)={vdd / 2:.4f} rise=last
meas tran ref_seen when v(ref)={vdd / 2:.4f} rise=2
let ref_start = first_fb + {T_REF + error:.5e} - (ref_seen - {lead + T_REF:.5e})
let close = first_fb + {T_REF - 1e-9:.5e}
let close_end = close + 50e-12
let run_end = ref_start + {(cycles + 0.5) * T_REF:.5e}
alter @vref[pulse] = [ 0 {vdd} $&ref_start 50p 50p {T_REF / 2 - 50e-12:.5e} {T_REF:.5e} ]
alter @vpfd_rst[pwl] = [ 0 {vdd} $&close {vdd} $&close_end 0 ]
alter @vhold[pwl] = [ 0 {vdd} $&close {vdd} $&close_end 0 ]
echo "placed: first fb $&first_fb, detector release $&close, reference $&ref_start"
stop when time > $&run_end
resume"""
    waves = ["v(ref)", "v(fb)", "v(xdut.vtune)", "v(xdut.ckp)", "v(vdda)", "v(vssa)"]
    table = bench.run(label, body, waves, analysis, klu=False)
    time = table["time"]
    later = time > VCO_START
    edges = measure.crossings(time[later], table["v_fb"][later], vdd / 2, "rise")
    if edges.size < cycles + 1:
        raise pll.BenchError(f"{label}: {edges.size} fb edges after the divider release, {cycles + 1} expected")
    ref = measure.crossings(time, table["v_ref"], vdd / 2, "rise")
    if ref.size < 2 or ref[1] > edges[0]:
        raise pll.BenchError(f"{label}: no reference edge before the first fb edge")
    start = {
        "latency": edges[0] - VCO_START,
        "ref_lag": ref[1] - lead - T_REF,
        "close": edges[0] + T_REF - 1e-9,
        "edge": float(np.mean(pll.rise_times(time[later], table["v_fb"][later], 0.1 * vdd, 0.9 * vdd))),
        "cpu": bench.cpu_s,
    }
    return table, start


def write_trace(path, ref, errors, vtune):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "phase_error_ps", "vtune_v"])
        for when, error, volts in zip(ref, errors, vtune):
            writer.writerow([f"{when * 1e6:.5f}", f"{error * 1e12:.2f}", f"{volts:.5f}"])


def settle_figures(table, vdd, close, folder, label, vtune_name="v_vtune", least=12):
    ref, errors, _ = pll.phase_trace(table, vdd, close, least=least)
    vtune = np.interp(ref, table["time"], table[vtune_name])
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
    fb = measure.crossings(time, table["v_fb"], vdd / 2, "rise")
    fb = fb[fb > close - T_REF / 2]
    clock = measure.crossings(time, table["v_xdut_ckp"], vdd / 2, "rise")
    counts = pll.cycles_between(clock, fb)
    vtune = pll.samples_before(time, table["v_xdut_vtune"], ref)
    window = time > ref[-last] - T_REF / 2
    edges = pll.rise_times(time[window], table["v_fb"][window], 0.1 * vdd, 0.9 * vdd)
    supply = table["v_vdda"] - table["v_vssa"]
    return {
        "counts": counts,
        "correction": pll.correction_sign(errors, pll.pulse_steps(time, table["v_xdut_vtune"], ref, errors)),
        "fb_edge": float(np.max(edges)),
        "ripple": pll.peak_to_peak(time, supply, ref[-last] - T_REF / 2, time[-1]),
        "vco": measure.frequency(time[time > close], table["v_xdut_ckp"][time > close], vdd / 2),
        "vtune": vtune,
    }


def compare_model(bench, preset, state, start, capacitance, errors):
    """Run the behavioural model from the transistors' start and compare cycle by cycle.

    The model takes the tuning curve that the presets measured on the transistor oscillator at
    the lock band and tail code, and the divider latency and fb edge of the whole deck, so only
    the pump, detector and filter are measured again. It is started at 5.0 GHz, as the tune run
    starts the transistors. The whole IP runs a few hundred ppm above the oscillator alone at
    the same vtune, which the fit does not hold, so a second run from the transistors' own C1
    voltage shows the size of that offset.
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
        fit = model.fit_lock(bench, preset["band"], preset["tail"], tuning, start["latency"], start["edge"],
                             capacitance)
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
            pll.model_error_pct(errors, series["held"], errors[0]))


def main():
    parser = argparse.ArgumentParser(description="Closed-loop settling of the IP from preset codes.")
    parser.add_argument("--whole", action="store_true",
                        help="settle the whole transistor deck instead of the fitted oscillator and dividers")
    parser.add_argument("--settle-us", type=float, help="simulated time after the loop closes "
                        "(default 0.75 us with the fitted oscillator, 0.8 us for the whole deck)")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins")
    args = parser.parse_args()
    standins = [name for name in args.standin.split(",") if name]
    settle_us = args.settle_us or (0.8 if args.whole else 0.75)

    try:
        bench = pll.Bench(standins)
        vdd = bench.vdd
        say(f"loop bench at {bench.corner}" + (f", stand-ins: {', '.join(standins)}" if standins else ""))

        # find the presets and fit the oscillator at this corner
        preset = pll.presets(bench)
        capacitance = pll.vtune_capacitance(bench, preset["band"], preset["tail"], preset["vtune"])
        preset_cpu = cpu_used()
        say(f"tuning pin {capacitance * 1e15:.0f} fF, presets took {preset_cpu:.0f} s of CPU")

        if args.whole:
            whole(bench, preset, capacitance, settle_us, preset_cpu)
            return

        # ten cycles of the whole transistor deck from a small known error
        say(f"transistor run: whole deck, {CHECK_CYCLES} reference cycles from {CHECK_ERROR * 1e12:+.0f} ps")
        state = tune_run(bench, preset)
        check, start = whole_run(bench, preset, state, "loop_cycles", CHECK_ERROR, CHECK_CYCLES)
        say(f"transistor run took {start['cpu']:.0f} s of CPU: divider latency {start['latency'] * 1e9:.4f} ns, "
            f"reference lag {start['ref_lag'] * 1e12:.1f} ps, fb edge {start['edge'] * 1e12:.1f} ps")
        ref, check_errors, _ = pll.phase_trace(check, vdd, start["close"], least=CHECK_CYCLES)
        ref, check_errors = ref[:CHECK_CYCLES], check_errors[:CHECK_CYCLES]
        found = loop_figures(check, vdd, start["close"], ref, check_errors, CHECK_CYCLES)
        for cycle, (error, volts) in enumerate(zip(check_errors, found["vtune"])):
            say(f"transistor cycle {cycle}: {error * 1e12:+.1f} ps, vtune {volts:.5f} V")
        say(f"oscillator cycles between feedback edges: {sorted(set(found['counts'].tolist()))}")
        measure.emit("check_start_ps", abs(check_errors[0]) * 1e12)
        measure.emit("check_error_ps", float(np.max(np.abs(check_errors))) * 1e12)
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

        # settle from the start error around the fitted oscillator
        close, ref_delay = timing(start, START_ERROR)
        stop = close + settle_us * 1e-6
        say(f"settling run, fitted oscillator and dividers with fb's {start['edge'] * 1e12:.0f} ps edge: "
            f"{stop * 1e6:.2f} us, reference {START_ERROR * 1e12:.0f} ps late")
        fitted = {**preset, "latency": start["latency"]}
        body = f".param fb_edge={start['edge']:.4e}\n"
        body += pll.settling(vdd, fitted, controls(vdd, close), ref_delay, capacitance)
        body += f".ic v(vtune)={preset['vtune']:.4f} {pll.filter_ic(bench, preset['vtune']).replace('xdut.', '')}\n"
        table = bench.run("loop_settle", body, ["v(ref)", "v(fb)", "v(vtune)"], f"tran 1p {stop:.4e} 0 20p")
        settle_cpu = bench.cpu_s
        say(f"settling run took {settle_cpu:.0f} s of CPU")
        _, errors, settled = settle_figures(table, vdd, close, bench.folder, "settle")
        measure.emit("start_error_ps", abs(errors[0]) * 1e12)
        measure.emit("phase_error_ps", pll.stats_last(errors) * 1e12)
        measure.emit("settle_us", settled * 1e6 if np.isfinite(settled) else 99.0)
        measure.emit("settle_cpu_s", settle_cpu)
        measure.emit("band", preset["band"])
        measure.emit("tail_code", preset["tail"])
        measure.emit("vtune_start_v", preset["vtune"])
        measure.emit("kvco_mhz_v", preset["kvco"] / 1e6)

        # the behavioural model from the transistors' start
        before = cpu_used()
        agreement, held = compare_model(bench, preset, state, start, capacitance, check_errors)
        measure.emit("model_error_pct", agreement)
        measure.emit("model_error_held_pct", held)
        measure.emit("model_cpu_s", cpu_used() - before)
        measure.emit("total_cpu_s", cpu_used())
    except (pll.BenchError, measure.MeasureError) as exc:
        pll.fail(str(exc))


def whole(bench, preset, capacitance, settle_us, preset_cpu):
    """Settle the whole transistor deck from the start error, then compare the model."""
    vdd = bench.vdd
    cycles = int(settle_us * 1e-6 / T_REF)
    say(f"whole transistor loop: {cycles} reference cycles, reference {START_ERROR * 1e12:.0f} ps late")
    state = tune_run(bench, preset)
    table, start = whole_run(bench, preset, state, "loop_whole", START_ERROR, cycles)
    say(f"whole run took {start['cpu']:.0f} s of CPU: divider latency {start['latency'] * 1e9:.4f} ns, "
        f"reference lag {start['ref_lag'] * 1e12:.1f} ps")
    ref, errors, settled = settle_figures(table, vdd, start["close"], bench.folder, "whole", "v_xdut_vtune",
                                          least=min(12, cycles))
    last = min(CHECK_CYCLES, errors.size)
    found = loop_figures(table, vdd, start["close"], ref, errors, last)
    say(f"oscillator cycles between feedback edges: {sorted(set(found['counts'].tolist()))}")
    measure.emit("start_error_ps", abs(errors[0]) * 1e12)
    measure.emit("phase_error_ps", pll.stats_last(errors, last) * 1e12)
    measure.emit("settle_us", settled * 1e6 if np.isfinite(settled) else 99.0)
    measure.emit("fb_count_min", found["counts"].min())
    measure.emit("fb_count_max", found["counts"].max())
    measure.emit("correction_sign", found["correction"])
    measure.emit("fb_edge_ps", found["fb_edge"] * 1e12)
    measure.emit("vdda_ripple_mv", found["ripple"] * 1e3)
    measure.emit("vco_ghz", found["vco"] / 1e9)
    measure.emit("band", preset["band"])
    measure.emit("tail_code", preset["tail"])
    measure.emit("vtune_start_v", preset["vtune"])
    measure.emit("vtune_lock_v", state["lock"])
    measure.emit("kick_mv", state["kick"] * 1e3)
    measure.emit("cpu_s", start["cpu"])
    measure.emit("tune_cpu_s", state["cpu"])
    measure.emit("preset_cpu_s", preset_cpu)
    before = cpu_used()
    agreement, held = compare_model(bench, preset, state, start, capacitance, errors)
    measure.emit("model_error_pct", agreement)
    measure.emit("model_error_held_pct", held)
    measure.emit("model_cpu_s", cpu_used() - before)
    measure.emit("total_cpu_s", cpu_used())


if __name__ == "__main__":
    main()
