#!/usr/bin/env python3
"""Closed loop on transistors"""

import argparse
import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from fujclk import measure, pll  # noqa: E402
from fujclk.pll import T_REF, say  # noqa: E402

START_ERROR = 350e-12
VCO_START = 20e-9


def main():
    parser = argparse.ArgumentParser(description="Closed-loop settling of the whole IP from preset codes.")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins")
    parser.add_argument("--settle-us", type=float, default=1.0, help="simulated time after the loop closes")
    args = parser.parse_args()
    standins = [name for name in args.standin.split(",") if name]

    try:
        bench = pll.Bench(standins)
        say(f"loop bench at {bench.corner}" + (f", stand-ins: {', '.join(standins)}" if standins else ""))

        # find the presets at this corner
        preset = pll.presets(bench)
        release = 6e-9
        probe = pll.oscillate(bench, "preset_latency", preset["band"], preset["tail"], preset["vtune"],
                              stop=release + 10e-9, dividers=True, release=release)
        latency = probe["latency_s"]
        say(f"divider latency {latency * 1e9:.3f} ns, preset run at {probe['ghz']:.4f} GHz")

        # place the reference late by the start error
        first_fb = VCO_START + latency
        first_ref = first_fb + START_ERROR
        ref_delay = first_ref % T_REF
        close = first_fb - 1e-9
        stop = close + args.settle_us * 1e-6
        vdd = bench.vdd
        controls = {
            "div_rst": pll.steps("div_rst", [(0, 1), (VCO_START, 0)], vdd),
            "pfd_rst": pll.steps("pfd_rst", [(0, 1), (close, 0)], vdd),
            "hold": pll.steps("hold", [(0, 1), (close, 0)], vdd),
        }
        # the lanes stay gated through the run, so their samplers are their input capacitance
        body = pll.top(vdd, preset["band"], preset["tail"], controls, ref_delay, samplers=False)
        body += f".ic v(xdut.vtune)={preset['vtune']:.4f} {pll.filter_ic(bench, preset['vtune'])}\n"
        say(f"closed loop: {stop * 1e6:.2f} us simulated, reference {START_ERROR * 1e12:.0f} ps late")
        table = bench.run("loop", body, ["v(ref)", "v(fb)", "v(xdut.vtune)"],
                          f"tran 1p {stop:.4e} 0 {pll.MAXSTEP:.1e}")
        cpu = bench.cpu_s
        say(f"transistor run took {cpu:.0f} s of CPU")

        # measure the phase error cycle by cycle
        ref, errors, fb = pll.phase_trace(table, vdd, close)
        vtune = np.interp(ref, table["time"], table["v_xdut_vtune"])
        with open(bench.folder / "lock.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["time_us", "phase_error_ps", "vtune_v"])
            for when, error, volts in zip(ref, errors, vtune):
                writer.writerow([f"{when * 1e6:.5f}", f"{error * 1e12:.2f}", f"{volts:.5f}"])
        outside = np.nonzero(np.abs(errors) > 20e-12)[0]
        settle = ref[outside[-1] + 1] - ref[0] if outside.size and outside[-1] + 1 < ref.size else 0.0
        last = fb[-11:]
        vco = (last.size - 1) / (last[-1] - last[0]) * pll.N_DIV
        for cycle in range(0, errors.size, max(1, errors.size // 12)):
            say(f"cycle {cycle}: {errors[cycle] * 1e12:+.1f} ps, vtune {vtune[cycle]:.4f} V")

        measure.emit("start_error_ps", abs(errors[0]) * 1e12)
        measure.emit("phase_error_ps", pll.stats_last(errors) * 1e12)
        measure.emit("settle_us", settle * 1e6)
        measure.emit("vco_ghz", vco / 1e9)
        measure.emit("cpu_s", cpu)
        measure.emit("band", preset["band"])
        measure.emit("tail_code", preset["tail"])
        measure.emit("vtune_start_v", preset["vtune"])
        measure.emit("kvco_mhz_v", preset["kvco_ghz_v"] * 1000)
    except (pll.BenchError, measure.MeasureError) as exc:
        pll.fail(str(exc))


if __name__ == "__main__":
    main()
