#!/usr/bin/env python3
# divider bench

import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fujclk import kit, measure  # noqa: E402

PHASES = ("i", "q", "ib", "qb")
LANES = 4
CLOCK_HZ = 5.0e9
PERIOD = 2 / CLOCK_HZ
WINDOW = 4 * PERIOD
SWINGS = ("0.3", "0.15")
RATIOS = ("1.0", "1.1", "1.2")
BLOCKS = ("vco_buf", "qdiv", "div16", "outgate", "lane_buf")
OSCILLATOR = ("tank_coil", "tail_coil", "vco_core", "cap_bank", "tail_dac", "peak_det")
KIT_CELLS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_4",
             "sky130_fd_sc_hd__clkinv_8")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    def __init__(self):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run it through signoff")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        header = self.header.read_text()
        found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.]+)", header)
        if not found:
            raise BenchError(f"{self.header}: no .param vdd")
        self.vdd = float(found[1])
        self.mismatch = re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\b", header) is not None
        defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)",
                                                       header + self.netlist.read_text())}
        absent = [name for name in BLOCKS + KIT_CELLS if name not in defined]
        if absent:
            raise BenchError(f"{', '.join(absent)} not in {self.netlist}")
        self.oscillator = all(name in defined for name in OSCILLATOR)
        self.cpu = 0.0

    def run(self, deck, extra=()):
        """Run a deck of benches/ with the corner's includes after its title line."""
        lines = (ROOT / "benches" / deck).read_text().splitlines()
        includes = [f".include {self.header}", f".include {self.netlist}",
                    f".include {ROOT / 'benches' / 'package.spice'}"]
        includes += [f".include {path}" for path in extra]
        path = self.folder / deck
        path.write_text("\n".join(lines[:1] + includes + lines[1:]) + "\n")
        before = cpu_seconds()
        log = kit.run(path, self.folder)
        spent = cpu_seconds() - before
        self.cpu += spent
        print(f"deck {deck}: {spent:.0f} s of CPU", flush=True)
        return log

    def table(self, name, columns):
        table = measure.load_table(self.folder / name, columns)
        return table


def printed(log, name):
    """A figure that a deck echoes as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if not found:
        raise BenchError(f"the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"the deck printed {name} = {found[-1]}, not a number") from None


def rising_edges(table, net, vdd, start):
    edges = measure.crossings(table["time"], table[net], vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise BenchError(f"{net} has fewer than three rising edges in the last {WINDOW * 1e9:.1f} ns")
    return edges


def spacing(bench):
    """Phase spacing at the divider and at the lanes, and the 5 GHz duty cycle."""
    bench.run("qdiv.sp")
    phases = bench.table("phases.txt", ["ckp", "ckn", *PHASES])
    lanes = bench.table("lanes.txt", [f"clk_{phase}{lane}" for phase in PHASES for lane in range(LANES)])
    start = phases["time"][-1] - WINDOW - 0.25 * PERIOD
    for net in PHASES:
        window = phases["time"] >= start
        if not measure.toggles(phases["time"][window], phases[net][window], PERIOD, bench.vdd):
            raise BenchError(f"phase {net} does not divide by two at {CLOCK_HZ / 1e9:.2f} GHz")
    divider = {net: rising_edges(phases, net, bench.vdd, start) for net in PHASES}
    groups = [{phase: rising_edges(lanes, f"clk_{phase}{lane}", bench.vdd, start) for phase in PHASES}
              for lane in range(LANES)]
    window = phases["time"] >= start
    duty = measure.duty_cycle(phases["time"][window], phases["ckp"][window], bench.vdd / 2)
    iq = measure.spacing_error(divider, PERIOD)
    lane_iq = measure.worst_spacing_error(groups, PERIOD)
    print(f"divider phases: worst spacing error {iq * 1e12:.2f} ps; lanes: {lane_iq * 1e12:.2f} ps; "
          f"ckp {100 * duty:.2f} % high", flush=True)
    return iq, lane_iq, duty


def top_frequency(bench):
    log = bench.run("qdiv_osc.sp", [ROOT / "blocks" / "vco.spice"])
    f_top = printed(log, "f_top_hz")
    swing = printed(log, "top_swing_v")
    if not 4.0e9 < f_top < 7.0e9:
        raise BenchError(f"the oscillator's top frequency reads {f_top / 1e9:.3f} GHz")
    print(f"oscillator at the top band, top tail code and 1.30 V: {f_top / 1e9:.4f} GHz, "
          f"{swing:.3f} V a side", flush=True)
    return f_top


def margin(bench, f_top):
    """Highest multiple of the top frequency divided correctly at both swings."""
    (bench.folder / "top.spice").write_text(f"* oscillator top frequency at this corner\n.param f_top={f_top:.6e}\n")
    for swing in SWINGS:
        for ratio in RATIOS:
            (bench.folder / f"margin_{swing}_{ratio}.txt").unlink(missing_ok=True)
    bench.run("qdiv_margin.sp")
    results = {}
    for swing in SWINGS:
        for ratio in RATIOS:
            table = bench.table(f"margin_{swing}_{ratio}.txt", [*PHASES, "c1z"])
            clock = float(ratio) * f_top
            start = table["time"][-1] - 16 / clock
            window = table["time"] >= start
            time = table["time"][window]
            good = all(measure.toggles(time, table[net][window], 2 / clock, bench.vdd) for net in PHASES)
            good = good and measure.toggles(time, table["c1z"][window], 4 / clock, bench.vdd)
            if good:
                edges = {net: measure.crossings(time, table[net][window], bench.vdd / 2, "rise")
                         for net in PHASES}
                good = measure.spacing_error(edges, 2 / clock) < 0.25 / clock
            results.setdefault(swing, []).append((float(ratio), good))
            print(f"{clock / 1e9:.3f} GHz ({ratio} times the top) at {swing} V a side: "
                  f"{'divides' if good else 'FAILS'}", flush=True)
    return min(measure.margin_ratio(pairs) for pairs in results.values())


def drive(bench):
    log = bench.run("qdiv_drive.sp")
    fb = max(printed(log, "rise_ps_fb_far"), printed(log, "fall_ps_fb_far"))
    cclk = max(printed(log, "rise_ps_cclk_far"), printed(log, "fall_ps_cclk_far"))
    latency = printed(log, "latency_ps")
    step = printed(log, "period_step_ps")
    period = printed(log, "fb_period_ns")
    if abs(period - 16 * PERIOD * 1e9) > 0.01:
        raise BenchError(f"fb runs with a period of {period:.3f} ns, not 32 clock periods")
    print(f"fb edge {fb:.1f} ps and cclk edge {cclk:.1f} ps (10 to 90 %) at the far end; "
          f"div16 latency {latency:.0f} ps; fb period steps by {step:.2f} ps", flush=True)
    return fb, cclk, latency, step


def main():
    bench = Bench()
    kind = "mismatch sample" if bench.mismatch else "nominal run"
    print(f"divider bench at {bench.vdd} V, {kind}", flush=True)

    iq, lane_iq, duty = spacing(bench)
    measure.emit("iq_error_ps", iq * 1e12)
    measure.emit("lane_iq_error_ps", lane_iq * 1e12)
    measure.emit("clock_duty_pct", 100 * duty)

    # Margin and drive do not depend on mismatch, so the samples skip them to save CPU.
    if not bench.mismatch:
        if not bench.oscillator:
            raise BenchError("the oscillator blocks are not in the netlist, so the top frequency cannot be measured")
        f_top = top_frequency(bench)
        measure.emit("f_top_ghz", f_top / 1e9)
        measure.emit("margin_ratio", margin(bench, f_top))
        fb, cclk, latency, step = drive(bench)
        measure.emit("fb_edge_ps", fb)
        measure.emit("cclk_edge_ps", cclk)
        measure.emit("div16_latency_ps", latency)
        measure.emit("fb_period_step_ps", step)
    print(f"all decks: {bench.cpu:.0f} s of CPU", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, kit.KitError, measure.MeasureError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
