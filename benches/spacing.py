#!/usr/bin/env python3
# quadrature divider spacing bench

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from fujclk import measure  # noqa: E402
from fujclk.bench import Bench, BenchError, say  # noqa: E402
from qdiv import CLOCK_HZ, DIV16_INPUT, PHASES, phase_spacing  # noqa: E402


def main():
    bench = Bench()
    say(f"spacing bench at {bench.vdd} V, qdiv alone at {CLOCK_HZ / 1e9:.1f} GHz")
    (bench.folder / "spacing.txt").unlink(missing_ok=True)
    bench.run_deck("spacing.sp", includes=[DIV16_INPUT])
    table = bench.table("spacing.txt", ["ckp", "ckn", *PHASES])

    _, _, errors = phase_spacing(table, bench.vdd)
    measure.emit("iq_error_ps", max(abs(error) for error in errors) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
