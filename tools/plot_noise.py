#!/usr/bin/env python3
"""Phase noise plot"""

import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def read(path):
    """Return the offsets and {column: values} of a phase_noise.csv of the noise bench."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = csv.DictReader(handle)
        names = rows.fieldnames or []
        if not names or names[0] != "offset_hz" or "total_dbc" not in names:
            raise ValueError(f"{path}: expected offset_hz first and a total_dbc column")
        offsets, columns = [], {name: [] for name in names[1:]}
        for number, row in enumerate(rows, 2):
            try:
                offsets.append(float(row["offset_hz"]))
                for name in columns:
                    columns[name].append(float(row[name]))
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{number}: garbled row ({error})") from error
    if len(offsets) < 2 or any(not math.isfinite(value) for values in columns.values() for value in values):
        raise ValueError(f"{path}: fewer than two rows, or a value that is not finite")
    return offsets, columns


def merged(columns, prefix, name):
    """The columns that start with prefix added in power into one column called name."""
    parts = [values for key, values in columns.items() if key.startswith(prefix)]
    if not parts:
        return columns
    result = {name: [10 * math.log10(sum(10 ** (values[index] / 10) for values in parts))
                     for index in range(len(parts[0]))]}
    result |= {key: values for key, values in columns.items() if not key.startswith(prefix)}
    return result


def draw(axes, offsets, columns, title):
    for name, values in columns.items():
        label = name.removesuffix("_dbc").replace("_", " ")
        style = {"color": "black", "linewidth": 2.0} if label == "total" else {"linewidth": 1.2}
        axes.semilogx(offsets, values, label=label, **style)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    axes.set_title(title, fontsize=8)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=pathlib.Path, help="phase_noise.csv written by benches/noise.py")
    parser.add_argument("--oscillator", type=pathlib.Path, help="oscillator_noise.csv written by benches/noise.py")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "phase_noise.png")
    parser.add_argument("--title", default="", help="the run that made the tables")
    args = parser.parse_args()
    try:
        offsets, columns = read(args.table)
        free = read(args.oscillator) if args.oscillator else None
    except ValueError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    print(f"read {len(offsets)} offsets and {len(columns)} curves from {args.table}")

    # free-running oscillator by source group, then the locked loop by source
    panels = 2 if free else 1
    figure, axes = plt.subplots(1, panels, figsize=(5.2 * panels, 3.6), dpi=110, squeeze=False)
    if free:
        print(f"read {len(free[0])} offsets and {len(free[1])} curves from {args.oscillator}")
        draw(axes[0][0], free[0], free[1], "free-running oscillator at the lock point, by source group")
    draw(axes[0][-1], offsets, merged(columns, "osc_", "oscillator"), "locked output by source")
    figure.suptitle(args.title or "phase noise (estimate)", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
