#!/usr/bin/env python3
"""Tuning curve plot"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
COVER_GHZ = (4.85, 5.03)
WINDOW = (0.40, 1.30)


def read(path):
    """Return {band: [(vtune, GHz), ...]} from a tuning.csv of the vco bench."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    curves = {}
    with open(path, newline="") as handle:
        rows = csv.DictReader(handle)
        if rows.fieldnames != ["band", "vtune", "ghz"]:
            raise ValueError(f"{path}: expected the columns band, vtune, ghz")
        for number, row in enumerate(rows, 2):
            try:
                band, vtune, ghz = int(row["band"]), float(row["vtune"]), float(row["ghz"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{number}: garbled row ({error})") from error
            curves.setdefault(band, []).append((vtune, ghz))
    if len(curves) != 16:
        raise ValueError(f"{path}: {len(curves)} bands, expected 16")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=pathlib.Path, help="tuning.csv written by benches/vco.py")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "tuning_curves.png")
    parser.add_argument("--title", default="", help="corner name for the title")
    args = parser.parse_args()
    try:
        curves = read(args.table)
    except ValueError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    print(f"read {sum(map(len, curves.values()))} points in {len(curves)} bands from {args.table}")

    # draw every band, the coverage lines and the window
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    axes.axvspan(*WINDOW, color="0.93", zorder=0, label="vtune window")
    for band, points in sorted(curves.items()):
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".", linewidth=1,
                  markersize=3, color=plt.cm.viridis(band / 15))
        axes.annotate(str(band), points[-1], xytext=(3, 0), textcoords="offset points",
                      fontsize=6, va="center")
    for level in COVER_GHZ:
        axes.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(WINDOW[0] - 0.05, WINDOW[1] + 0.12)
    axes.set_title(f"VCO bands {args.title}".strip(), fontsize=10)
    axes.grid(linewidth=0.3)
    figure.tight_layout()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
