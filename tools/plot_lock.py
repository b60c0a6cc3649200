#!/usr/bin/env python3
"""Lock transient plot"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"error: {path}: no such file (run the loop bench first)")
    columns = {"time_us": [], "phase_error_ps": [], "vtune_v": []}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != list(columns):
            raise SystemExit(f"error: {path}: expected columns {', '.join(columns)}")
        for number, row in enumerate(reader, 2):
            try:
                for name in columns:
                    columns[name].append(float(row[name]))
            except (TypeError, ValueError):
                raise SystemExit(f"error: {path}:{number}: not a number") from None
    if len(columns["time_us"]) < 2:
        raise SystemExit(f"error: {path}: fewer than two cycles")
    return columns


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py LOCK_CSV OUTPUT_PNG [TITLE]")
    data = read(sys.argv[1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    if len(sys.argv) == 4:
        top.set_title(sys.argv[3], fontsize=9)
    top.plot(data["time_us"], data["phase_error_ps"], ".-", markersize=2, linewidth=0.8)
    top.axhspan(-20, 20, color="tab:green", alpha=0.15, label="20 ps")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(data["time_us"], data["vtune_v"], linewidth=0.8, color="tab:orange")
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
