#!/usr/bin/env python3
# quadrature divider spacing bench

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from fujclk import measure, netlist  # noqa: E402
from fujclk.bench import Bench, BenchError, say  # noqa: E402
from qdiv import CLOCK_HZ, DIV16_INPUT, PHASES, phase_spacing  # noqa: E402

# inner nodes of each phase's rail; only the I rail has its own X node
RAILS = {"i": "ap", "q": "bp", "ib": "an", "qb": "bn"}
NODES = ("z", "y", "x", "t", "u")


def wire_table(text):
    """Lines of the extracted wire on each named node of qdiv, in fF."""
    nets = [RAILS[phase] + node for phase in PHASES for node in NODES if node != "x" or phase == "i"]
    totals = netlist.wire_capacitance(text, "qdiv", nets + ["ckp", "ckn"])
    lines = [f"{'phase':6}" + "".join(f"{node.upper():>7}" for node in NODES)]
    for phase in PHASES:
        values = [totals.get(RAILS[phase] + node) for node in NODES]
        lines.append(f"{phase:6}" + "".join(f"{value * 1e15:7.2f}" if value is not None else f"{'-':>7}"
                                            for value in values))
    lines.append(f"clocks  ckp {totals['ckp'] * 1e15:.2f}  ckn {totals['ckn'] * 1e15:.2f}")
    return lines


def main():
    bench = Bench()
    say(f"spacing bench at {bench.vdd} V, qdiv alone at {CLOCK_HZ / 1e9:.1f} GHz")
    (bench.folder / "spacing.txt").unlink(missing_ok=True)
    bench.run_deck("spacing.sp", includes=[DIV16_INPUT])
    table = bench.table("spacing.txt", ["ckp", "ckn", *PHASES])

    _, _, errors = phase_spacing(table, bench.vdd)
    measure.emit("iq_error_ps", max(abs(error) for error in errors) * 1e12)
    say("extracted wire of qdiv, fF:")
    for line in wire_table(bench.netlist.read_text()):
        say("  " + line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
