#!/usr/bin/env python3
"""Supply power in lock"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from fujclk import measure, pll  # noqa: E402
from fujclk.pll import T_REF, say  # noqa: E402

LEAD = 0.5e-9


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
    try:
        bench = pll.Bench()
        vdd = bench.vdd
        say(f"power bench at {bench.corner}" + (", powering up from pd" if bench.from_pd else ""))

        # find the codes for 5.0 GHz at this corner
        preset = pll.presets(bench, fit=False)

        # Close the loop in lock with the lanes open and average over the second reference period,
        # which starts just before a detector edge, since every block repeats at the reference
        # rate. The lanes start near 10 ns and vddd needs about 8 ns to settle, so the first
        # period after the close reads up to 5 % high. The deck aims at fb's first rise half a
        # period after its fall, which puts the first error near 0.1 ns.
        say("whole IP with sixteen loaded lanes, the second reference period in lock")
        log, table = pll.run_top(bench, "power", preset, preset["vtune"], preset["vtune"], lanes="sampled",
                                 gate_level=vdd, error=0, cycles=2, last_span=-LEAD)
        placed = pll.placed(log)
        start = placed["ref_start"] + T_REF - LEAD
        stop = start + T_REF
        time = table["time"]
        ref = measure.crossings(time, table["ref"], vdd / 2, "rise")
        ref = ref[ref > placed["close"]]
        _, rise = pll.first_rise(table, vdd)
        if ref.size == 0:
            raise pll.BenchError("no reference edge after the detector's release")
        say(f"first reference edge {(ref[0] - rise) * 1e12:+.0f} ps from fb's")
        if time[-1] < stop - 1e-12:
            raise pll.BenchError(f"the run ended at {time[-1]:.4e} s, before the window's end at {stop:.4e} s")

        # average each supply over the period
        powers = {}
        for name in ("vdda", "vddd"):
            powers[name] = pll.supply_power(time, table[f"i_{name}"], vdd, start, stop)
            say(f"{name}: {powers[name] / vdd * 1e3:.2f} mA, {powers[name] * 1e3:.2f} mW")
        window = (time >= start) & (time <= stop)
        lanes = measure.frequency(time[window], table["clk_i0"][window], vdd / 2)
        say(f"lane clock at {lanes / 1e9:.4f} GHz")

        # read the ripple on vdda, which the pump shares with the core
        ripple = ripple_pp(time, table["vdda"], start, stop)
        say(f"vdda ripple: {ripple * 1e3:.2f} mV peak to peak")

        measure.emit("total_mw", sum(powers.values()) * 1e3)
        measure.emit("vdda_mw", powers["vdda"] * 1e3)
        measure.emit("vddd_mw", powers["vddd"] * 1e3)
        measure.emit("lane_ghz", lanes / 1e9)
        measure.emit("vdda_ripple_mv", ripple * 1e3)
        measure.emit("cpu_s", bench.last_cpu_s)
        measure.emit("total_cpu_s", bench.cpu_s)
    except (pll.BenchError, measure.MeasureError) as exc:
        pll.fail(str(exc))


if __name__ == "__main__":
    main()
