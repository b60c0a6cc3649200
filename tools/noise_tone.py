#!/usr/bin/env python3
"""Bias node path against a tone"""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fujclk import noise  # noqa: E402
from fujclk.bench import Bench, BenchError, printed, say  # noqa: E402

TONE = 1e6
SETTLE = 0.09e-6
OSCILLATOR = [ROOT / "blocks" / "vco.spice", ROOT / "benches" / "package.spice", ROOT / "benches" / "noise_vco.sp"]


def lock_point(log):
    found = re.search(r"^band (\d+), tail code (\d+): 5\.0 GHz at ([0-9.]+) V", log, re.M)
    if not found:
        raise BenchError("the noise bench's log holds no lock point")
    return {"band": int(found[1]), "tail": int(found[2]), "vtune": float(found[3])}


def sensitivities(log):
    found = re.search(r"^middle: bias node sensitivities \(MHz/V\)[^:]*: (.+)$", log, re.M)
    if not found:
        raise BenchError("the noise bench's log holds no sensitivities of the middle point")
    result = {}
    for item in found[1].split(", "):
        node, _, value = item.rpartition(" ")
        result[node] = float(value) * 1e6
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the noise bench's run folder at tt_1v80_27C")
    parser.add_argument("--raw", type=pathlib.Path, help="a transient of benches/noise_tone.sp already run there")
    parser.add_argument("--tone", type=float, default=0.25e-6, help="tone current (A peak)")
    args = parser.parse_args()
    folder = args.folder.resolve()
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder)})
    try:
        bench = Bench()
        log = (folder / "command.log").read_text()
        point = lock_point(log)
        sensitivity = sensitivities(log)
        say(f"lock point {point}, {len(sensitivity)} sensitivities from {folder / 'command.log'}")

        # predicted deviation through the sensed nodes
        sense = "bbias_sense bias_sense 0 v = " + " + ".join(
            f"{value:.6g}*v(xosc.{node})" for node, value in sensitivity.items())
        gain = printed(bench.run_deck("noise_tone_gain.sp", params=point, includes=OSCILLATOR, lines=[sense]),
                       "tone_gain")
        predicted = gain * args.tone

        # measured deviation in the transient
        raw = args.raw
        if raw is None:
            bench.run_deck("noise_tone.sp", params={**point, "tone": args.tone}, includes=OSCILLATOR)
            raw = folder / "noise_tone.raw"
        table = noise.read_raw(raw)
        time = np.real(table["time"])
        edges = noise.rising_zeros(time, np.real(table["v(tank_p)"] - table["v(tank_n)"]))
        measured = noise.tone_deviation(edges[edges > SETTLE], TONE)
    except (BenchError, noise.NoiseError, OSError) as error:
        print(f"noise_tone: {error}", file=sys.stderr)
        return 1
    for name, value in (("predicted", predicted), ("measured", measured)):
        sideband = 20 * math.log10(value / (2 * TONE))
        print(f"tone_{name}_khz = {value / 1e3:.3f}")
        print(f"tone_{name}_sideband_dbc = {sideband:.3f}")
    print(f"tone_error_db = {20 * math.log10(predicted / measured):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
