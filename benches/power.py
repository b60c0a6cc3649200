#!/usr/bin/env python3
"""Supply power in lock"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from fujclk import measure, pll  # noqa: E402
from fujclk.pll import T_REF, say  # noqa: E402

VCO_START = 5e-9


def ripple_pp(time, volts, start, stop):
    """Peak-to-peak of a supply between start and stop, in V."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1:
        raise measure.MeasureError("time and voltage differ in shape")
    if not np.all(np.isfinite(volts)) or not np.all(np.diff(time) > 0):
        raise measure.MeasureError("supply trace is not finite or not in time order")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 100:
        raise measure.MeasureError(f"{np.count_nonzero(window)} points between {start:.3e} and {stop:.3e} s")
    return float(np.ptp(volts[window]))


def main():
    parser = argparse.ArgumentParser(description="Power of the whole IP in lock with all lanes loaded.")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins")
    args = parser.parse_args()
    standins = [name for name in args.standin.split(",") if name]

    try:
        bench = pll.Bench(standins)
        say(f"power bench at {bench.corner}")

        # find the presets at this corner
        preset = pll.presets(bench)
        release = 6e-9
        probe = pll.oscillate(bench, "preset_latency", preset["band"], preset["tail"], preset["vtune"],
                              stop=release + 10e-9, dividers=True, release=release)
        latency = probe["latency_s"]

        # start in lock with the lanes open, then average two reference periods
        first_fb = VCO_START + latency
        close = first_fb - 1e-9
        start = first_fb + T_REF
        stop = start + 2 * T_REF
        vdd = bench.vdd
        controls = {
            "div_rst": pll.steps("div_rst", [(0, 1), (VCO_START, 0)], vdd),
            "pfd_rst": pll.steps("pfd_rst", [(0, 1), (close, 0)], vdd),
            "hold": pll.steps("hold", [(0, 1), (close, 0)], vdd),
            "gate_en": pll.steps("gate_en", [(0, 0), (VCO_START, 1)], vdd),
        }
        body = pll.top(vdd, preset["band"], preset["tail"], controls, first_fb % T_REF, samplers=True)
        body += f".ic v(xdut.vtune)={preset['vtune']:.4f} {pll.filter_ic(bench, preset['vtune'])}\n"
        say(f"whole IP with sixteen loaded lanes: {stop * 1e9:.1f} ns simulated")
        table = bench.run("power", body, ["i(vdda)", "i(vddd)", "v(clk_i0)", "v(clk_qb3)", "v(vdda)"],
                          f"tran 1p {stop:.4e} 0 {pll.MAXSTEP:.1e}", klu=False)
        say(f"run took {bench.cpu_s:.0f} s of CPU")

        # average each supply over whole reference periods
        time = table["time"]
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 100:
            raise pll.BenchError("too few points in the averaging window")
        powers = {}
        for name in ("vdda", "vddd"):
            current = -np.trapezoid(table[f"i_{name}"][window], time[window]) / (time[window][-1] - time[window][0])
            powers[name] = current * vdd
            say(f"{name}: {current * 1e3:.2f} mA, {powers[name] * 1e3:.2f} mW")
        lanes = measure.frequency(time[window], table["v_clk_i0"][window], vdd / 2)
        say(f"lane clock at {lanes / 1e9:.4f} GHz")

        # read the ripple on vdda, which the pump shares with the core
        ripple = ripple_pp(time, table["v_vdda"], start, stop)
        say(f"vdda ripple: {ripple * 1e3:.2f} mV peak to peak")

        measure.emit("total_mw", sum(powers.values()) * 1e3)
        measure.emit("vdda_mw", powers["vdda"] * 1e3)
        measure.emit("vddd_mw", powers["vddd"] * 1e3)
        measure.emit("lane_ghz", lanes / 1e9)
        measure.emit("vdda_ripple_mv", ripple * 1e3)
        measure.emit("cpu_s", bench.cpu_s)
    except (pll.BenchError, measure.MeasureError) as exc:
        pll.fail(str(exc))


if __name__ == "__main__":
    main()
