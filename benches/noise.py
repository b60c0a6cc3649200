#!/usr/bin/env python3
"""Noise budget"""

import argparse
import math
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fujclk import measure, netlist, noise  # noqa: E402
from fujclk.bench import Bench, BenchError, printed, say  # noqa: E402
from fujclk.loop import Loop, LoopError  # noqa: E402
from fujclk.pll import nearest_band  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
TARGET = 5.0e9
PRESET = 0.85
WINDOW = (0.40, 1.30)
MIDDLE_BAND = 8
AMP_HIGH = 0.45
SEARCH_STOP = 5e-9
FIT_STOP = 8e-9
RANGE_STOP = 4e-9
OFFSETS = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
POINTS = 12
ISF_HARMONICS = 3
JITTER_BAND = (1e4, 40e6)
VTUNE_WIRE = 40e-15
PATH_GROUPS = {"xbuf": "divider", "xqdiv": "divider", "xdiv": "divider", "xpfd": "detector"}
OFF_PATH = {"ref", "ckn", "q", "ib", "qb"}
EDGE_POINTS = 12
FIXED_NODES = {"0", "vssa", "vssd", "tank_p", "tank_n"}
OSCILLATOR_PORTS = ["xvco", "tank_p", "tank_n", "tail_top", "tail_bot", "vtune", "band0", "band1", "band2", "band3",
                    "tail0", "tail1", "tail2", "pd", "vbank", "ipk_ref", "ckp", "ckn", "amp_ok", "amp_high",
                    "vdda", "vssa", "vddd", "vssd", "vco"]
OSCILLATOR = [ROOT / "blocks" / "vco.spice", ROOT / "benches" / "package.spice", ROOT / "benches" / "noise_vco.sp"]
PATH = [ROOT / "benches" / "package.spice", ROOT / "benches" / "noise_path.sp"]


class Oscillator:
    """Runs of the oscillator alone, with the transistor nodes that the bias points hold."""

    def __init__(self, bench):
        self.bench = bench
        self.cells = netlist.subcircuits(bench.netlist.read_text())
        self.cells |= netlist.subcircuits((ROOT / "blocks" / "vco.spice").read_text())
        devices = netlist.mosfets(self.cells, [OSCILLATOR_PORTS])
        if not devices:
            raise BenchError("no transistors found in the oscillator")
        self.held = sorted({node for device in devices for node in device[1:]} - FIXED_NODES)

    def frequency(self, label, band, tail, vtune, stop=SEARCH_STOP):
        """Frequency (GHz) and swing a side (V) at fixed codes, over the second half of the run."""
        self.bench.run_deck("noise_tune.sp", label, params={"band": band, "tail": tail, "vtune": round(vtune, 4),
                                                            "stop": stop}, includes=OSCILLATOR)
        table = self.bench.table("noise_tune.txt", ["tank_p", "ckp"])
        window = table["time"] > stop / 2
        try:
            ghz = measure.frequency(table["time"][window], table["ckp"][window], self.bench.vdd / 2) / 1e9
            swing = measure.amplitude(table["time"][window], table["tank_p"][window])
        except measure.MeasureError as exc:
            raise BenchError(f"{label}: the oscillator gave no clean cycles ({exc})") from exc
        if swing < 0.15:
            raise BenchError(f"{label}: the tank swings only {swing * 1e3:.0f} mV a side, under the start-up flag")
        return ghz, swing

    def pin_capacitance(self, band, tail, vtune):
        log = self.bench.run_deck("noise_pin.sp", "pin", params={"band": band, "tail": tail, "vtune": vtune},
                                  includes=OSCILLATOR)
        capacitance = printed(log, "pin_capacitance")
        if not 0 < capacitance < 10e-12:
            raise BenchError(f"the tuning pin reads {capacitance:.3g} F")
        return capacitance


def search(oscillator):
    """Tail code, band and vtune for 5.0 GHz as the sequencer finds them, and Kvco there."""
    tail = 7
    while True:
        ghz, swing = oscillator.frequency(f"trim_tail{tail}", MIDDLE_BAND, tail, PRESET)
        say(f"tail code {tail}: {swing * 1e3:.0f} mV a side, {ghz:.4f} GHz at band {MIDDLE_BAND}")
        if swing < AMP_HIGH or tail == 1:
            break
        tail -= 1

    # bisect the bands at the preset, starting from the trim's own band
    def at_band(band):
        ghz = oscillator.frequency(f"band{band}", band, tail, PRESET)[0]
        say(f"band {band}: {ghz:.4f} GHz at {PRESET} V")
        return ghz

    seen = {MIDDLE_BAND: ghz}
    band = nearest_band(at_band, seen, TARGET / 1e9)

    # tune for 5.0 GHz, then fit the curve around it
    other = PRESET + (0.15 if seen[band] < TARGET / 1e9 else -0.15)
    slope = (oscillator.frequency("tune", band, tail, other)[0] - seen[band]) / (other - PRESET)
    if slope <= 0:
        raise BenchError(f"the tuning slope is not positive in band {band}")
    vtune = PRESET + (TARGET / 1e9 - seen[band]) / slope
    if not WINDOW[0] <= vtune <= WINDOW[1]:
        raise BenchError(f"5.0 GHz needs vtune {vtune:.3f} V, outside the tuning window")
    points = [(vtune, oscillator.frequency("fit_centre", band, tail, vtune, FIT_STOP)[0])]
    for side in (-0.1, 0.1):
        volts = min(max(vtune + side, WINDOW[0]), WINDOW[1])
        points.append((volts, oscillator.frequency(f"fit{len(points)}", band, tail, volts, FIT_STOP)[0]))
    kvco = noise.tuning_slope(points, vtune)
    say(f"band {band}, tail code {tail}: 5.0 GHz at {vtune:.3f} V, Kvco {kvco / 1e6:.0f} MHz/V")
    return {"band": band, "tail": tail, "vtune": vtune, "kvco": kvco}


def free_running(oscillator, label, band, tail, vtune, short, period):
    """Free-running phase PSD at OFFSETS, with the period and swing, at one oscillator point."""
    bench = oscillator.bench
    point = {"band": band, "tail": tail, "vtune": round(vtune, 4), "short": int(short)}

    # kick the tank and push the tail, against a quiet copy
    saved = ["v(kicked_p)", "v(kicked_n)", "v(quiet_p)", "v(quiet_n)"]
    saved += [f"v(xquiet.{node})" for node in oscillator.held]
    log = bench.run_deck("noise.sp", f"{label}_kicks", params={**point, "period": period}, includes=OSCILLATOR,
                         lines=[".save " + " ".join(saved)])
    table = noise.read_raw(bench.folder / "noise_osc.raw")
    time = np.real(table["time"])
    kicked = noise.rising_zeros(time, np.real(table["v(kicked_p)"] - table["v(kicked_n)"]))
    edges = noise.rising_zeros(time, np.real(table["v(quiet_p)"] - table["v(quiet_n)"]))
    charge = printed(log, "kick_charge")
    first = printed(log, "kick_first")
    lead = printed(log, "kick_lead")
    kicks = first + printed(log, "kick_spacing") * np.arange(int(printed(log, "kicks_count")))
    phases, steps, period = noise.kick_response(kicked, edges, kicks, lead)
    isf = noise.fourier_fit(phases, steps / charge, ISF_HARMONICS, odd=True)
    residual = np.std(steps / charge - noise.fourier_value(isf, phases))
    tail_dc = noise.push_sensitivity(kicked, edges, printed(log, "push_first"), first - lead,
                                     printed(log, "push_charge"))
    quiet_wave = np.real(table["v(quiet_p)"] - table["v(quiet_n)"])
    swing = float(np.max(np.abs(quiet_wave[time > first - 2 * period]))) / 2
    say(f"{label}: {1e-9 / period:.4f} GHz, {swing * 1e3:.0f} mV a side, {kicks.size} kicks, tank ISF peak "
        f"{np.max(np.abs(steps)) / charge:.3g} rad/C (fit residual {residual:.2g}), tail DC part {tail_dc:.3g} rad/C")

    # hold every node at bias points over the last whole cycle before the kicks
    cycle = edges[edges < first - 0.3 * period]
    if cycle.size < 2:
        raise BenchError(f"{label}: no whole cycle before the first kick")
    instants = cycle[-2] + (cycle[-1] - cycle[-2]) * np.arange(POINTS) / POINTS
    at_points = noise.fourier_value(isf, 2 * np.pi * np.arange(POINTS) / POINTS)

    def sampled(key):
        if key not in table:
            raise BenchError(f"{label}: the kick run saved no {key}")
        return noise.selector(np.interp(instants, time, np.real(table[key])))
    holds = [f"bhold_p hold_p 0 v = {sampled('v(quiet_p)')}", f"bhold_n hold_n 0 v = {sampled('v(quiet_n)')}",
             f"bhold_tail hold_tail 0 v = {sampled('v(xquiet.tail_top)')}"]
    for index, node in enumerate(oscillator.held):
        holds.append(f"bhold{index} hold{index} 0 v = {sampled(f'v(xquiet.{node})')}")
        holds.append(f"lhold{index} hold{index} xosc.{node} 1e6")
    (bench.folder / "noise_osc.raw").unlink()

    # device noise at each bias point
    bench.run_deck("noise_bias.sp", f"{label}_bias", params={**point, "f0": 1 / period, "points": POINTS},
                   includes=OSCILLATOR, lines=holds)
    base, harm = {}, {}
    for index in range(POINTS):
        for kind, store in (("base", base), ("harm", harm)):
            plot = noise.read_raw(bench.folder / f"noise_{kind}_{index}.raw")
            for device, density in noise.device_densities(plot).items():
                store.setdefault(device, []).append(density ** 2)
    total = np.zeros(OFFSETS.size)
    contributions = {}
    for device in sorted(set(base) | set(harm)):
        if len(base.get(device, ())) != POINTS or len(harm.get(device, ())) != POINTS:
            raise BenchError(f"{label}: {device} is missing from some bias points")
        density = noise.phase_psd(at_points, np.array(harm[device]), OFFSETS, np.array(base[device]), tail_dc)
        contributions[device] = density
        total += density
    largest = sorted(contributions, key=lambda device: -contributions[device][2])[:4]
    say(f"{label}: L(1 MHz) {noise.dbc(total[2]):.2f} dBc/Hz; largest at 1 MHz: "
        + ", ".join(f"{device} {100 * contributions[device][2] / total[2]:.0f} %" for device in largest))
    return {"psd": total, "period": period, "swing": swing}


def loop_values(bench, lock):
    """Detector overlap, pump currents and noise, and the filter's R, C1 and C2 at the lock point."""
    point = {"vtune": round(lock["vtune"], 4)}
    log = bench.run_deck("noise_overlap.sp", params=point, includes=[ROOT / "benches" / "package.spice"])
    log += bench.run_deck("noise_loop.sp", params=point, includes=[ROOT / "benches" / "package.spice"])
    values = {name: printed(log, name) for name in ("up_width", "dn_width", "up_current", "dn_current",
                                                    "low_capacitance", "high_conductance", "high_capacitance")}
    pump = noise.read_raw(bench.folder / "noise_pump.raw")
    frequency = np.real(pump["frequency"])
    density = np.abs(pump["onoise_spectrum"]) ** 2
    if min(values["up_current"], values["dn_current"], values["high_conductance"]) <= 0:
        raise BenchError("the pump or filter run gave a current or conductance that is not positive")
    overlap = (values["up_width"] + values["dn_width"]) / 2
    result = {
        "icp": (values["up_current"] + values["dn_current"]) / 2,
        "r": 1 / values["high_conductance"],
        "c1": values["low_capacitance"] - values["high_capacitance"],
        "c2_filter": values["high_capacitance"],
        # The pump passes its noise to vtune only while both sides are on. White noise scales with
        # that duty, and 1/f noise, which stays put over the overlap, with its square.
        "pump_psd": lambda f: noise.windowed(frequency, density, overlap / T_REF, f),
    }
    say(f"pump {result['icp'] * 1e6:.1f} uA (up {values['up_current'] * 1e6:.1f}, dn {values['dn_current'] * 1e6:.1f}), "
        f"overlap {overlap * 1e12:.0f} ps, filter R {result['r'] / 1e3:.2f} kOhm, C1 {result['c1'] * 1e12:.1f} pF, "
        f"C2 {result['c2_filter'] * 1e12:.2f} pF of MIM")
    return result


def loglog(frequency, density, at):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def edge_jitter(bench, cells, swing, period):
    """rms jitter of the feedback edge and of the detector's edges, from node noise at their crossings."""
    point = {"f0": 1 / period, "swing": round(swing, 4)}
    bench.run_deck("noise_chain.sp", params=point, includes=PATH)
    table = noise.read_raw(bench.folder / "noise_chain.raw")
    time = np.real(table["time"])
    half = bench.vdd / 2

    def rises(node):
        return measure.crossings(time, np.real(table[f"v({node})"]), half, "rise")

    fb = measure.crossings(time, np.real(table["v(fb)"]), half, "fall")
    ref, up = rises("ref"), rises("up")
    if not (fb.size and ref.size and up.size):
        raise BenchError("the path run shows no feedback, reference or up edge")
    fb_edge, ref_edge = fb[-1], ref[-1]
    late = up[up > ref_edge]
    if not late.size:
        raise BenchError("no up edge follows the reference edge")
    up_edge = late[0]

    # transistor nodes of each group, and the crossings before its edge
    path = ROOT / "benches" / "noise_path.sp"
    fixed = netlist.driven_nodes(path.read_text())
    groups = {"divider": set(), "detector": set()}
    held, gates, channels = set(), set(), set()
    for words in netlist.instances(path.read_text(), cells):
        devices = netlist.mosfets(cells, [words])
        nodes = {node for device in devices for node in device[1:]} - fixed
        held |= nodes
        gates |= {device[2] for device in devices}
        channels |= {node for device in devices for node in (device[1], device[3])}
        if words[0] in PATH_GROUPS:
            groups[PATH_GROUPS[words[0]]] |= nodes

    # count the stage outputs alone, not the inner nodes of a stack, whose slow swing sets no edge
    for group in groups:
        groups[group] &= gates & channels
    groups["divider"] -= OFF_PATH
    groups["detector"] -= groups["divider"] | OFF_PATH
    windows = {"divider": (fb_edge - 1.0e-9, fb_edge), "detector": (ref_edge, up_edge + 20e-12)}
    points = []
    for group, nodes in groups.items():
        start, stop = windows[group]
        for node in sorted(nodes):
            wave = np.real(table[f"v({node})"])
            inside = [t for t in measure.crossings(time, wave, half, "both") if start <= t <= stop]
            if inside:
                moment = inside[-1]
                slope = abs(float(np.interp(moment, time[1:], np.diff(wave) / np.diff(time))))
                points.append((group, node, moment, slope))
    if not points:
        raise BenchError("no node of the path switches before its edge")

    # noise of the slowest crossings, frozen at their crossing
    # The slowest edges carry most of the jitter. The rest take the median noise of those,
    # which keeps the noise runs to a fixed count.
    points.sort(key=lambda item: item[3])
    frozen, rest = points[:EDGE_POINTS], points[EDGE_POINTS:]
    instants = np.array([moment for _, _, moment, _ in frozen])
    holds = []
    for index, node in enumerate(sorted(held)):
        values = np.interp(instants, time, np.real(table[f"v({node})"]))
        holds.append(f"vhold{index} hold{index} 0 dc {noise.choice(values)}")
        holds.append(f"lhold{index} hold{index} {node} 1e6")

    # chain one gain a crossing into the sense node, each gain 1 at its own point and 0 elsewhere
    for index, (_, node, _, _) in enumerate(frozen):
        below = "0" if index == 0 else f"sense{index - 1}"
        above = "sense" if index == len(frozen) - 1 else f"sense{index}"
        holds.append(f"esense{index} {above} {below} {node} 0 {{1*(point=={index})}}")
    (bench.folder / "noise_chain.raw").unlink()
    log = bench.run_deck("noise_edges.sp", params={**point, "points": len(frozen)}, includes=PATH, lines=holds)
    totals = [float(value) for value in re.findall(r"^onoise_total\s*=\s*(\S+)", log, re.M)][:len(frozen)]
    if len(totals) != len(frozen) or not all(math.isfinite(value) and value > 0 for value in totals):
        raise BenchError(f"the edge noise run gave {len(totals)} usable results for {len(frozen)} crossings")
    typical = float(np.median(totals))
    jitter = {group: 0.0 for group in groups}
    for (group, _, _, slope), total in zip(frozen, totals):
        jitter[group] += (total / slope) ** 2
    for group, _, _, slope in rest:
        jitter[group] += (typical / slope) ** 2

    # the dn side is the same flip-flop and path as the up side
    jitter["detector"] *= 2
    result = {group: math.sqrt(value) for group, value in jitter.items()}
    say(f"edge jitter from {len(points)} crossings, {len(frozen)} of them simulated: "
        f"feedback path {result['divider'] * 1e15:.0f} fs, detector {result['detector'] * 1e15:.0f} fs")
    return result


def cpu_total(bench):
    """CPU seconds of the ngspice runs and of this script."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return bench.cpu_s + usage.ru_utime + usage.ru_stime


def temperature(bench):
    found = re.search(r"(?im)^\.temp\s+(\S+)", bench.header.read_text())
    try:
        return float(found.group(1))
    except (AttributeError, ValueError):
        raise BenchError(f"{bench.header}: no .temp line") from None


def main():
    parser = argparse.ArgumentParser(description="Phase noise and jitter budget, an estimate from .noise and the ISF.")
    parser.add_argument("--tail-only", action="store_true", help="run the tail filter's measure alone")
    parser.add_argument("--locked-only", action="store_true", help="leave out the tail filter's measure")
    args = parser.parse_args()
    bench = Bench()
    oscillator = Oscillator(bench)
    say(f"noise bench at {bench.corner}: {len(oscillator.held)} oscillator nodes held at each bias point")
    say("every figure is an estimate from simulated sensitivities and device noise, not a noise simulation of the loop")

    # locked operating point
    lock = search(oscillator)
    say(f"search done at {bench.cpu_s:.0f} s of CPU")

    # tail filter at the bottom, middle and top of the range, as designed and with the coil shorted
    points = {"bottom": (15, WINDOW[0]), "middle": (lock["band"], lock["vtune"]), "top": (0, WINDOW[1])}
    if args.locked_only:
        points = {"middle": points["middle"]}
    free = {}
    for name, (band, vtune) in points.items():
        ghz = TARGET / 1e9 if name == "middle" else \
            oscillator.frequency(f"{name}_frequency", band, lock["tail"], vtune, RANGE_STOP)[0]
        free[name] = free_running(oscillator, name, band, lock["tail"], vtune, False, 1e-9 / ghz)
        if not args.locked_only:
            free[f"{name}_shorted"] = free_running(oscillator, f"{name}_shorted", band, lock["tail"], vtune, True,
                                                   free[name]["period"])
        say(f"{name} done at {bench.cpu_s:.0f} s of CPU")
    if not args.locked_only:
        gains = {}
        for name in points:
            designed = noise.dbc(free[name]["psd"][2])
            shorted = noise.dbc(free[f"{name}_shorted"]["psd"][2])
            measure.emit(f"pn_1mhz_{name}_dbc", designed)
            measure.emit(f"pn_1mhz_{name}_shorted_dbc", shorted)
            gains[name] = shorted - designed
        measure.emit("tail_gain_db", min(gains.values()))
    measure.emit("tail_code", lock["tail"])
    measure.emit("band_lock", lock["band"])
    if args.tail_only:
        measure.emit("cpu_s", cpu_total(bench))
        return

    # loop values at the lock point
    values = loop_values(bench, lock)
    pin = oscillator.pin_capacitance(lock["band"], lock["tail"], lock["vtune"])
    c2 = values["c2_filter"] + pin + VTUNE_WIRE
    loop = Loop(values["icp"], lock["kvco"], values["r"], values["c1"], c2)
    say(f"loop: Kvco {lock['kvco'] / 1e6:.0f} MHz/V, C2 {c2 * 1e12:.2f} pF with {pin * 1e12:.2f} pF of tuning pin, "
        f"bandwidth {loop.bandwidth_hz() / 1e6:.2f} MHz, peaking {loop.peaking_db():.2f} dB")
    edges = edge_jitter(bench, oscillator.cells, free["middle"]["swing"], free["middle"]["period"])
    say(f"loop values and edges done at {bench.cpu_s:.0f} s of CPU")

    # each source through the loop
    offsets = np.geomspace(JITTER_BAND[0], JITTER_BAND[1], 121)
    kelvin = temperature(bench) + 273.15
    sources = {
        "osc": ("vco", loglog(OFFSETS, free["middle"]["psd"], offsets)),
        "pump": ("pump", values["pump_psd"](offsets)),
        "resistor": ("resistor", noise.thermal(values["r"], kelvin)),
        "divider": ("reference", noise.edge_phase_psd(edges["divider"], F_REF)),
        "detector": ("reference", noise.edge_phase_psd(edges["detector"], F_REF)),
    }
    output = noise.locked(loop, offsets, sources)
    total = sum(output.values())
    with open(bench.folder / "phase_noise.csv", "w") as handle:
        handle.write("offset_hz," + ",".join(f"{name}_dbc" for name in output) + ",total_dbc\n")
        for index, offset in enumerate(offsets):
            row = [noise.dbc(output[name][index]) for name in output] + [noise.dbc(total[index])]
            handle.write(f"{offset:.6g}," + ",".join(f"{value:.3f}" for value in row) + "\n")
    powers = {name: noise.integrate(offsets, density, *JITTER_BAND) for name, density in output.items()}
    measure.emit("jitter_ps", noise.jitter_s(offsets, total, TARGET, *JITTER_BAND) * 1e12)
    measure.emit("pn_1mhz_dbc", noise.dbc(loglog(offsets, total, 1e6)))
    for name, share in noise.shares(powers).items():
        measure.emit(f"share_{name}_pct", share)
    measure.emit("kvco_mhz_v", lock["kvco"] / 1e6)
    measure.emit("icp_ua", values["icp"] * 1e6)
    measure.emit("bandwidth_mhz", loop.bandwidth_hz() / 1e6)
    measure.emit("cpu_s", cpu_total(bench))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, noise.NoiseError, LoopError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
