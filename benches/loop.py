#!/usr/bin/env python3
"""Closed loop from preset codes"""

import argparse
import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from fujclk import measure, pll  # noqa: E402
from fujclk.pll import T_REF, say  # noqa: E402

START_ERROR = 350e-12
CHECK_ERROR = 60e-12
VCO_START = 10e-9
RELEASE = 6e-9


def controls(vdd, close):
    return {
        "div_rst": pll.steps("div_rst", [(0, 1), (VCO_START, 0)], vdd),
        "pfd_rst": pll.steps("pfd_rst", [(0, 1), (close, 0)], vdd),
        "hold": pll.steps("hold", [(0, 1), (close, 0)], vdd),
    }


def timing(latency, error):
    """Release of the detector and the reference delay that give a first error `error`."""
    first_fb = VCO_START + latency
    return first_fb - 1e-9, (first_fb + error) % T_REF


def write_trace(path, ref, errors, vtune):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "phase_error_ps", "vtune_v"])
        for when, error, volts in zip(ref, errors, vtune):
            writer.writerow([f"{when * 1e6:.5f}", f"{error * 1e12:.2f}", f"{volts:.5f}"])


def settle_figures(table, vdd, close, folder, label):
    ref, errors, fb = pll.phase_trace(table, vdd, close)
    vtune = np.interp(ref, table["time"], table["v_vtune"])
    write_trace(folder / "lock.csv", ref, errors, vtune)
    for cycle in range(0, errors.size, max(1, errors.size // 10)):
        say(f"{label} cycle {cycle}: {errors[cycle] * 1e12:+.1f} ps, vtune {vtune[cycle]:.4f} V")
    outside = np.nonzero(np.abs(errors) > 20e-12)[0]
    settled = ref[outside[-1] + 1] - ref[0] if outside.size and outside[-1] + 1 < ref.size else 0.0
    if outside.size and outside[-1] + 1 >= ref.size:
        settled = float("inf")
    return errors, settled


def main():
    parser = argparse.ArgumentParser(description="Closed-loop settling of the IP from preset codes.")
    parser.add_argument("--whole", action="store_true",
                        help="settle the whole transistor deck instead of the fitted oscillator and dividers")
    parser.add_argument("--settle-us", type=float, default=0.9, help="simulated time after the loop closes")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins")
    args = parser.parse_args()
    standins = [name for name in args.standin.split(",") if name]

    try:
        bench = pll.Bench(standins)
        vdd = bench.vdd
        say(f"loop bench at {bench.corner}" + (f", stand-ins: {', '.join(standins)}" if standins else ""))

        # find the presets and fit the oscillator at this corner
        preset = pll.presets(bench, release=RELEASE)
        capacitance = pll.vtune_capacitance(bench, preset["band"], preset["tail"], preset["vtune"])
        say(f"tuning pin {capacitance * 1e15:.0f} fF")
        ics = f".ic v(xdut.vtune)={preset['vtune']:.4f} {pll.filter_ic(bench, preset['vtune'])}\n"

        # settle from the start error
        close, ref_delay = timing(preset["latency"], START_ERROR)
        stop = close + args.settle_us * 1e-6
        if args.whole:
            say(f"whole transistor loop: {stop * 1e6:.2f} us, reference {START_ERROR * 1e12:.0f} ps late")
            body = pll.top(vdd, preset["band"], preset["tail"], controls(vdd, close), ref_delay, samplers=False)
            table = bench.run("loop_whole", body + ics, ["v(ref)", "v(fb)", "v(xdut.vtune)"],
                              f"tran 1p {stop:.4e} 0 {pll.MAXSTEP:.1e}", klu=False)
            table["v_vtune"] = table.pop("v_xdut_vtune")
            label = "whole"
        else:
            say(f"settling run, fitted oscillator and dividers: {stop * 1e6:.2f} us, "
                f"reference {START_ERROR * 1e12:.0f} ps late")
            body = pll.settling(vdd, preset, controls(vdd, close), ref_delay, capacitance)
            body += f".ic v(vtune)={preset['vtune']:.4f} {pll.filter_ic(bench, preset['vtune']).replace('xdut.', '')}\n"
            table = bench.run("loop_settle", body, ["v(ref)", "v(fb)", "v(vtune)"], f"tran 1p {stop:.4e} 0 20p")
            label = "settle"
        settle_cpu = bench.cpu_s
        say(f"{label} run took {settle_cpu:.0f} s of CPU")
        errors, settled = settle_figures(table, vdd, close, bench.folder, label)

        # ten reference cycles of the whole transistor deck, started in lock
        cycles = 10
        close, ref_delay = timing(preset["latency"], CHECK_ERROR)
        stop = close + (cycles + 0.5) * T_REF
        say(f"transistor run: {cycles} reference cycles from {CHECK_ERROR * 1e12:.0f} ps")
        body = pll.top(vdd, preset["band"], preset["tail"], controls(vdd, close), ref_delay, samplers=False)
        check = bench.run("loop_cycles", body + ics, ["v(ref)", "v(fb)", "v(xdut.vtune)", "v(xdut.ckp)"],
                          f"tran 1p {stop:.4e} 0 {pll.MAXSTEP:.1e}", klu=False)
        cpu = bench.cpu_s
        say(f"transistor run took {cpu:.0f} s of CPU")
        ref, check_errors, fb = pll.phase_trace(check, vdd, close, least=cycles)
        vtune = np.interp(ref, check["time"], check["v_xdut_vtune"])
        for cycle, (error, volts) in enumerate(zip(check_errors, vtune)):
            say(f"transistor cycle {cycle}: {error * 1e12:+.1f} ps, vtune {volts:.4f} V")
        window = check["time"] > close
        vco = measure.frequency(check["time"][window], check["v_xdut_ckp"][window], vdd / 2)
        counts = pll.cycles_between(measure.crossings(check["time"], check["v_xdut_ckp"], vdd / 2, "rise"), fb)
        say(f"oscillator cycles between feedback edges: {sorted(set(counts.tolist()))}")
        # a late reference must lower vtune, and an early one raise it
        steps = np.diff(vtune)
        correction = -np.sign(np.sum(check_errors[:-1] * steps))

        measure.emit("start_error_ps", abs(errors[0]) * 1e12)
        measure.emit("phase_error_ps", pll.stats_last(errors) * 1e12)
        measure.emit("settle_us", settled * 1e6 if np.isfinite(settled) else 99.0)
        measure.emit("settle_cpu_s", settle_cpu)
        measure.emit("vco_ghz", vco / 1e9)
        measure.emit("fb_count_min", counts.min())
        measure.emit("fb_count_max", counts.max())
        measure.emit("correction_sign", correction)
        measure.emit("check_error_ps", float(np.max(np.abs(check_errors))) * 1e12)
        measure.emit("cpu_s", cpu)
        measure.emit("band", preset["band"])
        measure.emit("tail_code", preset["tail"])
        measure.emit("vtune_start_v", preset["vtune"])
        measure.emit("kvco_mhz_v", preset["kvco"] / 1e6)
    except (pll.BenchError, measure.MeasureError) as exc:
        pll.fail(str(exc))


if __name__ == "__main__":
    main()
