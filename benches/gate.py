#!/usr/bin/env python3
# output gate switching bench

import argparse
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from fujclk import kit, measure  # noqa: E402

PHASES = ("i", "q", "ib", "qb")
LANES = 4
PERIOD = 400e-12
REF_PERIOD = 6.4e-9
WARM_UP = 6.0e-9
KIT_CELLS = ("sky130_fd_sc_hd__clkinv_16", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_4",
             "sky130_fd_sc_hd__clkinv_8")

# Spread the switching edges over one 2.5 GHz period by the golden ratio.
OFFSETS = [((k * 0.618034) % 1.0) * PERIOD for k in range(1, 12)]


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def subckt_names(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def kit_cell_text(names):
    text = kit.STD_CELLS.read_text()
    blocks = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise BenchError(f"{name} is not in {kit.STD_CELLS}")
        blocks.append(found.group(0))
    return "\n".join(blocks) + "\n"


def lane_nets():
    return [f"clk_{phase}{lane}" for phase in PHASES for lane in range(LANES)]


class Deck:
    """Sources, the gate, the lane buffers and their loads for one transient run.

    Every deck clears the gate at its start. The dividers are held in power-down for the
    first 0.1 ns of the warm-up only, because with them running the operating point does not
    converge at ff_1v89_m40C. They wake and settle within the warm-up, and only the power-down
    case of the gating deck takes them down again with the gate.

    With the real vco_buf and qdiv, the tank drive starts WARM_UP before the deck's own time
    zero: at ss_1v71_125C the buffers' self-bias and the phases' duty cycle take about 4 ns to
    settle, which a first cut of this bench measured as lanes 30 % high. Every event, the
    reference and the stop are shifted by WARM_UP, and the table is cut and shifted back, so
    the decks below speak in their own time. The gate is in power-down at its time zero, so
    the cut falls where every lane is held low.
    """

    def __init__(self, name, stand_in):
        self.name = name
        self.stand_in = stand_in
        self.t0 = 0.0 if stand_in else WARM_UP
        self.lines = []

    def control(self, node, events, edge=40e-12, cell="sky130_fd_sc_hd__inv_1"):
        # The source is the complement, since a kit inverter drives the pin.
        level = events[0][1]
        points = ["0", "0" if level else "{vdd}"]
        for time, new in events[1:]:
            if new == level:
                continue
            time += self.t0
            points += [f"{time:.5e}", "0" if level else "{vdd}",
                       f"{time + edge:.5e}", "0" if new else "{vdd}"]
            level = new
        self.lines += [f"v{node} {node}_source 0 pwl({' '.join(points)})",
                       f"r{node} {node}_source {node}_drive 100",
                       f"x{node} {node}_drive vssd vssd vctl vctl {node} {cell}"]

    def power_down(self, gate_events, divider_events):
        self.control("pd", gate_events)
        if not self.stand_in:
            # hold the dividers down for the first 0.1 ns of the warm-up
            divider_events = [(0, 1), (0.1e-9 - self.t0, 0)] + list(divider_events[1:])
            # vco_buf and qdiv carry over 100 fF of power-down gates, so a larger inverter drives them.
            self.control("pd_div", divider_events, cell="sky130_fd_sc_hd__clkinv_8")

    def clocks(self, running):
        if self.stand_in:
            # Two kit inverters in a row so that their rise and fall skews largely cancel.
            self.lines.append("* STAND-IN for vco_buf and qdiv: pulse sources through kit inverters")
            high = "{vdd}" if running else "0"
            for index, phase in enumerate(PHASES):
                start = 0.1e-9 + index * PERIOD / 4
                self.lines += [
                    f"vph_{phase} {phase}_source 0 pulse(0 {high} {start:.5e} 30p 30p "
                    f"{PERIOD / 2 - 30e-12:.5e} {PERIOD:.5e})",
                    f"rph_{phase} {phase}_source {phase}_drive 100",
                    f"xph1_{phase} {phase}_drive vssd vssd vdiv vdiv {phase}_mid sky130_fd_sc_hd__clkinv_4",
                    f"xph2_{phase} {phase}_mid vssd vssd vdiv vdiv {phase} sky130_fd_sc_hd__clkinv_8"]
        else:
            swing = 0.3 if running else 0.0
            self.lines += [
                "* tank-like drive at 5.0 GHz, 0.3 V a side about vdd",
                f"vtank_p tank_p_source 0 sin({{vdd}} {swing} 5e9 0 0 0)",
                f"vtank_n tank_n_source 0 sin({{vdd}} {swing} 5e9 0 0 180)",
                "rtank_p tank_p_source tank_p 20",
                "rtank_n tank_n_source tank_n 20",
                "xbuf_p tank_p ckp pd_div vdiv vssd vco_buf",
                "xbuf_n tank_n ckn pd_div vdiv vssd vco_buf",
                "xqdiv ckp ckn pd_div i q ib qb vdiv vssd qdiv",
                "* div16 clock input on i, estimated",
                "cdiv16 i vssd 5f"]
        self.lines.append("* 150 um of clock wire on each divider phase")
        self.lines += [f"cw_{phase} {phase} vssd 15f" for phase in PHASES]

    def reference(self, first_rise):
        self.lines += [
            f"vref ref_source 0 pulse(0 {{vdd}} {first_rise + self.t0 - 25e-12:.5e} 50p 50p "
            f"{REF_PERIOD / 2 - 50e-12:.5e} {REF_PERIOD:.5e})",
            "rref ref_source ref 100",
            "* reference routing to the detector and the gate",
            "cw_ref ref vssd 40f"]

    def outputs(self, kit_samplers):
        self.lines += [
            "xgate i q ib qb ref gate_en bypass run pd oi oq oib oqb vgate vssd outgate",
            "* 200 um of gate output wire to the lane buffer row"]
        for phase in PHASES:
            self.lines.append(f"cw_o{phase} o{phase} vssd 20f")
            for lane in range(LANES):
                net = f"clk_{phase}{lane}"
                self.lines += [
                    f"xlane_{phase}{lane} o{phase} {net} vgate vssd lane_buf",
                    f"* 25 fF wire branch to lane {lane}",
                    f"cwa_{phase}{lane} {net} vssd 12.5f",
                    f"rw_{phase}{lane} {net} {net}_far 100",
                    f"cwb_{phase}{lane} {net}_far vssd 12.5f"]
                if kit_samplers and lane == 0:
                    self.lines.append(f"xsmp_{phase}{lane} {net}_far vssd vssd vsmp vsmp {net}_smp "
                                      "sky130_fd_sc_hd__clkinv_16")
                else:
                    self.lines.append(f"xsmp_{phase}{lane} {net}_far {net}_smp vsmp vssd gate_sampler")


# Samplers other than the power deck's lane 0 are clkinv_16 with its 20 fingers merged into one
# device of each type, widened 5.5 % to draw the same charge a cycle, to save CPU. Like the kit
# cell they carry no junction areas.
SAMPLER = """.subckt gate_sampler in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=21.1 l=0.15 nf=20
xn out in vss vss sky130_fd_pr__nfet_01v8 w=8.86 l=0.15 nf=20
.ends gate_sampler
"""


class Bench:
    def __init__(self, stand_in=False):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set")
        header = self.header.read_text()
        found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.MULTILINE)
        if not found:
            raise BenchError("the header sets no .param vdd")
        self.vdd = float(found.group(1))
        defined = subckt_names(header + self.netlist.read_text())
        for block in ("outgate", "lane_buf"):
            if block not in defined:
                raise BenchError(f"{block} is not in {self.netlist}")
        self.stand_in = not {"vco_buf", "qdiv"} <= defined
        if self.stand_in and not stand_in:
            raise BenchError("vco_buf and qdiv are not in the netlist (use --standin to drive the phases from sources)")
        if self.stand_in:
            print("vco_buf and qdiv are not in the netlist, so a stand-in drives the phases", flush=True)
        missing = [cell for cell in KIT_CELLS if cell not in defined]
        self.extra = None
        if missing:
            self.extra = self.folder / "gate_kit_cells.spice"
            self.extra.write_text(kit_cell_text(missing))
        self.lanes = lane_nets()
        self.names = self.lanes + ["oi", "oq", "oib", "oqb", "ref", "current", "supply"]
        self.probes = ([f"v({net})" for net in self.lanes]
                       + ["v(oi)", "v(oq)", "v(oib)", "v(oqb)", "v(ref)", "i(vmeter)", "v(vgate)"])
        self.narrow = []
        self.cpu = 0.0

    # The switching decks step at most 10 ps, 40 steps a lane period, to stay within the CPU budget.
    # Runs of the gating deck at 4 ps and 8 ps put every lane edge within 1.2 ps of each other.
    def simulate(self, deck, stop, maxstep="10p"):
        text = [f"* gate bench, {deck.name}",
                f".include {self.header}",
                f".include {self.netlist}"]
        if self.extra:
            text.append(f".include {self.extra}")
        text += [
            "* supplies through the package, gate and lane buffers on their own metered rail",
            f".include {pathlib.Path(__file__).resolve().parent / 'package.spice'}",
            "vsupply supply 0 {vdd}",
            "xpackage supply vddd package",
            "xdecap vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224",
            "vmeter vddd vgate 0",
            "vground vssd 0 0",
            "vdiv vdiv 0 {vdd}",
            "vctl vctl 0 {vdd}",
            "vsmp vsmp 0 {vdd}",
            SAMPLER]
        text += deck.lines
        text += [".options method=trap",
                 f".tran 1p {stop + deck.t0:.5e} 0 {maxstep}",
                 ".control",
                 "run",
                 f"wrdata {deck.name}.txt " + " ".join(self.probes),
                 ".endc",
                 ".end"]
        path = self.folder / f"{deck.name}.sp"
        path.write_text("\n".join(text) + "\n")
        before = cpu_seconds()
        kit.run(path, self.folder)
        spent = cpu_seconds() - before
        self.cpu += spent
        print(f"deck {deck.name}: {stop * 1e9:.1f} ns simulated after {deck.t0 * 1e9:.1f} ns of warm-up "
              f"in {spent:.0f} s of CPU", flush=True)
        table = measure.load_table(self.folder / f"{deck.name}.txt", self.names)
        keep = table["time"] >= deck.t0
        return {name: (values[keep] - deck.t0 if name == "time" else values[keep])
                for name, values in table.items()}

    def pulses(self, time, wave):
        """Complete pulses at mid-swing, and excursions past a quarter swing that never reach it."""
        vdd = self.vdd
        widths = list(measure.pulse_widths(time, wave, vdd / 2))
        mid = measure.crossings(time, wave, vdd / 2, "both")
        for level, start_edge, stop_edge in ((0.25 * vdd, "rise", "fall"), (0.75 * vdd, "fall", "rise")):
            starts = measure.crossings(time, wave, level, start_edge)
            stops = measure.crossings(time, wave, level, stop_edge)
            for begin in starts:
                after = stops[stops > begin]
                if after.size and not np.any((mid > begin) & (mid < after[0])):
                    widths.append(after[0] - begin)
        return np.array(widths)

    def narrowest(self, name, table):
        worst, where = np.inf, None
        for net in self.lanes:
            widths = self.pulses(table["time"], table[net])
            if widths.size and widths.min() < worst:
                worst, where = widths.min(), net
        if where is None:
            raise BenchError(f"deck {name}: no lane pulse at all")
        print(f"deck {name}: narrowest lane pulse {worst * 1e12:.1f} ps on {where}", flush=True)
        self.narrow.append(worst)

    def expect_running(self, name, table, start, stop, period=PERIOD):
        for net in self.lanes:
            edges = measure.crossings(table["time"], table[net], self.vdd / 2, "rise")
            inside = edges[(edges > start) & (edges < stop)]
            if inside.size < 2 or abs(np.median(np.diff(inside)) - period) > 0.05 * period:
                raise BenchError(f"deck {name}: {net} does not run at {1e-6 / period:.2f} MHz "
                                 f"from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")

    def expect_low(self, name, table, start, stop):
        window = (table["time"] > start) & (table["time"] < stop)
        for net in self.lanes:
            if table[net][window].max() > 0.25 * self.vdd:
                raise BenchError(f"deck {name}: {net} is not held low "
                                 f"from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")

    def expect_order(self, name, table, after):
        rises = []
        for phase in PHASES:
            edges = measure.crossings(table["time"], table[f"clk_{phase}0"], self.vdd / 2, "rise")
            edges = edges[edges > after]
            if edges.size == 0:
                raise BenchError(f"deck {name}: clk_{phase}0 never rises after {after * 1e9:.1f} ns")
            rises.append(edges[0])
        in_order = all(later > earlier for earlier, later in zip(rises, rises[1:]))
        if not in_order or rises[-1] - rises[0] > PERIOD:
            raise BenchError(f"deck {name}: the lanes do not open in the order I, Q, Ib, Qb "
                             f"after {after * 1e9:.1f} ns")

    def expect_reference(self, name, table, moment):
        ref_high = np.interp(moment, table["time"], table["ref"]) > self.vdd / 2
        for net in self.lanes:
            lane_high = np.interp(moment, table["time"], table[net]) > self.vdd / 2
            complement = net[4:-1] in ("ib", "qb")
            if lane_high != (ref_high != complement):
                raise BenchError(f"deck {name}: {net} does not carry the reference at {moment * 1e9:.1f} ns")


def power_deck(bench):
    deck = Deck("power", bench.stand_in)
    deck.clocks(running=True)
    deck.reference(2.0e-9)
    deck.power_down([(0, 1), (0.1e-9, 0)], [(0, 0)])
    deck.control("run", [(0, 1)])
    deck.control("gate_en", [(0, 1)])
    deck.control("bypass", [(0, 0)])
    # measure the duty cycle on lane 0, which carries clkinv_16 itself
    deck.outputs(kit_samplers=True)
    table = bench.simulate(deck, 4.1e-9, maxstep="4p")
    start, stop = 2.5e-9, 2.5e-9 + 4 * PERIOD
    bench.expect_running("power", table, start, stop)
    window = (table["time"] >= start) & (table["time"] <= stop)
    energy = np.trapezoid(table["current"][window] * table["supply"][window], table["time"][window])
    duty = 0.0
    for phase in PHASES:
        span = table["time"] >= start
        share = measure.duty_cycle(table["time"][span], table[f"clk_{phase}0"][span], bench.vdd / 2)
        print(f"lane clk_{phase}0: duty cycle {100 * share:.2f} %", flush=True)
        duty = max(duty, abs(share - 0.5) * PERIOD)
    bench.narrowest("power", table)
    return energy / (stop - start) * 1e3, duty * 1e12


def gating_deck(bench):
    deck = Deck("gating", bench.stand_in)
    deck.clocks(running=True)
    deck.reference(2.0e-9)
    openings = (1.5e-9, 5.5e-9)
    events = [(0, 0)]
    for index, start in enumerate(openings):
        events += [(start + OFFSETS[2 * index], 1), (start + 2.0e-9 + OFFSETS[2 * index + 1], 0)]
    deck.control("gate_en", events)
    # Power down once the gates have closed, then wake up with gate_en low while the dividers restart.
    deck.power_down([(0, 1), (0.1e-9, 0), (10.2e-9, 1), (11.6e-9, 0)], [(0, 0), (10.2e-9, 1), (11.6e-9, 0)])
    deck.control("run", [(0, 1)])
    deck.control("bypass", [(0, 0)])
    deck.outputs(kit_samplers=False)
    table = bench.simulate(deck, 13.6e-9)
    for start in openings:
        bench.expect_order("gating", table, start)
        bench.expect_running("gating", table, start + 1.8e-9, start + 2.8e-9)
    bench.expect_low("gating", table, 10.3e-9, 13.6e-9)
    bench.narrowest("gating", table)


def bypass_deck(bench, name, shift, early, before, settle):
    deck = Deck(name, bench.stand_in)
    deck.clocks(running=True)
    ref_rise = 4.8e-9 + shift
    deck.reference(ref_rise)
    deck.power_down([(0, 1), (0.1e-9, 0)], [(0, 0)])
    deck.control("run", [(0, 1)])
    deck.control("gate_en", [(0, 0), (0.3e-9, 1)])
    leave = ref_rise + 2 * REF_PERIOD - before
    deck.control("bypass", [(0, 0), (3.5e-9 + early, 1), (leave, 0)])
    deck.outputs(kit_samplers=False)
    table = bench.simulate(deck, leave + settle)
    bench.expect_running(name, table, 2.5e-9, 3.5e-9)
    bench.expect_reference(name, table, ref_rise + 2 * REF_PERIOD + 1.0e-9)
    bench.expect_reference(name, table, ref_rise + 2.5 * REF_PERIOD + 1.0e-9)
    bench.expect_running(name, table, leave + settle - 1.0e-9, leave + settle)
    bench.narrowest(name, table)


def stopped_deck(bench):
    deck = Deck("stopped", bench.stand_in)
    deck.clocks(running=False)
    ref_rise = 2.0e-9
    deck.reference(ref_rise)
    deck.power_down([(0, 1), (0.1e-9, 0)], [(0, 0)])
    deck.control("run", [(0, 0)])
    deck.control("gate_en", [(0, 1)])
    deck.control("bypass", [(0, 0), (1.0e-9, 1), (ref_rise + 2 * REF_PERIOD - 1.3e-9 + OFFSETS[10], 0)])
    deck.outputs(kit_samplers=False)
    # Only the 156.25 MHz reference moves, so a 20 ps step is enough.
    table = bench.simulate(deck, ref_rise + 3 * REF_PERIOD + 1.3e-9, maxstep="20p")
    bench.expect_reference("stopped", table, ref_rise + 2 * REF_PERIOD + 1.0e-9)
    bench.expect_reference("stopped", table, ref_rise + 2.5 * REF_PERIOD + 1.0e-9)
    end = ref_rise + 3 * REF_PERIOD
    bench.expect_low("stopped", table, end + 0.7e-9, end + 1.3e-9)
    bench.narrowest("stopped", table)


def main():
    parser = argparse.ArgumentParser(description="Narrowest lane pulse through every gate, bypass and power-down switch.")
    parser.add_argument("--standin", action="store_true",
                        help="drive the four phases from sources when vco_buf and qdiv are not in the netlist")
    bench = Bench(parser.parse_args().standin)
    power, duty = power_deck(bench)
    gating_deck(bench)
    # leave bypass 1.6 ns and 0.5 ns before a reference edge, at two phases of the reference
    bypass_deck(bench, "bypass_a", shift=0.0, early=0.0, before=1.6e-9, settle=10.8e-9)
    bypass_deck(bench, "bypass_b", shift=130e-12, early=250e-12, before=0.5e-9, settle=11.0e-9)
    stopped_deck(bench)
    print(f"all decks: {bench.cpu:.0f} s of CPU", flush=True)
    measure.emit("min_pulse_ps", min(bench.narrow) * 1e12)
    measure.emit("duty_error_ps", duty)
    measure.emit("power_mw", power)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, kit.KitError, measure.MeasureError, OSError) as error:
        print(f"gate bench failed: {error}", file=sys.stderr)
        sys.exit(1)
