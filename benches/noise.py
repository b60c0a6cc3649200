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
sys.path.insert(0, str(ROOT / "benches"))
from fujclk import kit, measure, noise, pll  # noqa: E402
from fujclk.loop import Loop, LoopError  # noqa: E402
from fujclk.pll import T_REF, say  # noqa: E402
import vco as vco_bench  # noqa: E402

TARGET = 5.0e9
PRESET = 0.85
WINDOW = (0.40, 1.30)
MIDDLE_BAND = 8
AMP_HIGH = 0.45
OFFSETS = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
POINTS = 12
ISF_HARMONICS = 3
JITTER_BAND = (1e4, 40e6)
VTUNE_WIRE = 40e-15
PATH_GROUPS = {"xbufp": "divider", "xqdiv": "divider", "xdiv": "divider", "xpfd": "detector"}
OFF_PATH = {"ref", "ckn", "q", "ib", "qb"}
EDGE_POINTS = 12
SEARCH_RUN = 8e-9
FIXED_NODES = {"0", "vssa", "vssd", "tank_p", "tank_n"}


def cpu_used():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


class Decks:
    """The plain noise decks, each run with the corner and the cells included after its title."""

    def __init__(self, bench):
        self.bench = bench
        self.cells = vco_bench.subcircuits(bench.netlist.read_text())
        self.cells |= vco_bench.subcircuits((ROOT / "blocks" / "vco.spice").read_text())
        devices = vco_bench.mosfets(self.cells, [["xvco", "tank_p", "tank_n", "tail_top", "tail_bot", "vtune",
                                                   "band0", "band1", "band2", "band3", "tail0", "tail1", "tail2",
                                                   "pd", "vbank", "ipk_ref", "ckp", "ckn", "amp_ok", "amp_high",
                                                   "vdda", "vssa", "vddd", "vssd", "vco"]])
        if not devices:
            raise pll.BenchError("no transistors found in the oscillator")
        self.held = sorted({node for device in devices for node in device[1:]} - FIXED_NODES)

    def run(self, deck, folder, includes):
        """Copy a deck into folder with its include lines, run it, return its log."""
        folder.mkdir(parents=True, exist_ok=True)
        source = (ROOT / "benches" / deck).read_text().splitlines()
        lines = [source[0], f".include {self.bench.header}", f".include {self.bench.netlist}",
                 f".include {ROOT / 'blocks' / 'vco.spice'}", f".include {ROOT / 'benches' / 'package.spice'}",
                 f".include {ROOT / 'benches' / 'noise_vco.sp'}"]
        lines += [f".include {path}" for path in includes]
        (folder / deck).write_text("\n".join(lines + source[1:]) + "\n")
        try:
            return kit.run(folder / deck, folder)
        except kit.KitError as exc:
            raise pll.BenchError(str(exc)) from exc


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise pll.BenchError(f"the log gives no {name}") from None


def choice(values):
    """Parameter expression that takes the value of the selected bias point."""
    return "{" + "+".join(f"{value:.6g}*(point=={index})" for index, value in enumerate(values)) + "}"


def oscillator(decks, label, band, tail, vtune, short, period):
    """Free-running phase PSD at OFFSETS, with frequency, swing and sensitivities, at one point."""
    folder = decks.bench.folder / label
    folder.mkdir(parents=True, exist_ok=True)
    point = folder / "point.spice"
    point.write_text(f".param band={band} tail={tail} vtune={vtune:.4f} short={int(short)} period={period:.5e}\n")

    # kick the tank and push the tail, against a quiet copy
    save = folder / "save.spice"
    save.write_text(".save v(kicked_p) v(kicked_n) v(quiet_p) v(quiet_n) "
                    + " ".join(f"v(xquiet.{node})" for node in decks.held) + "\n")
    log = decks.run("noise.sp", folder, [point, save])
    table = noise.read_raw(folder / "noise_osc.raw")
    time = np.real(table["time"])
    kicked = noise.rising_zeros(time, np.real(table["v(kicked_p)"] - table["v(kicked_n)"]))
    edges = noise.rising_zeros(time, np.real(table["v(quiet_p)"] - table["v(quiet_n)"]))
    charge = printed(log, "kick_charge")
    first = printed(log, "kick_first")
    kicks = first + printed(log, "kick_spacing") * np.arange(int(printed(log, "kicks_count")))
    phases, steps, period = noise.kick_response(kicked, edges, kicks)
    isf = noise.fourier_fit(phases, steps / charge, ISF_HARMONICS, odd=True)
    residual = np.std(steps / charge - noise.fourier_value(isf, phases))

    # tail node DC sensitivity from the push, read just before the first kick
    push = printed(log, "push_first")
    count = min(kicked.size, edges.size)
    offset = kicked[:count] - edges[:count]
    before = np.searchsorted(edges[:count], push) - 1
    after = np.searchsorted(edges[:count], first) - 1
    if before < 0 or after <= before + 4:
        raise pll.BenchError(f"{label}: too few edges around the tail push")
    tail_dc = -2 * np.pi * (offset[after] - offset[before]) / period / printed(log, "push_charge")
    quiet_wave = np.real(table["v(quiet_p)"] - table["v(quiet_n)"])
    swing = float(np.max(np.abs(quiet_wave[time > first - 2 * period]))) / 2
    say(f"{label}: {1e-9 / period:.4f} GHz, {swing * 1e3:.0f} mV a side, tank ISF peak "
        f"{np.max(np.abs(steps)) / charge:.3g} rad/C (fit residual {residual:.2g}), tail DC part {tail_dc:.3g} rad/C")

    # bias points over the last whole cycle before the kicks
    cycle = edges[edges < first - 0.3 * period]
    if cycle.size < 2:
        raise pll.BenchError(f"{label}: no whole cycle before the first kick")
    instants = cycle[-2] + (cycle[-1] - cycle[-2]) * np.arange(POINTS) / POINTS
    at_points = noise.fourier_value(isf, 2 * np.pi * np.arange(POINTS) / POINTS)

    def sampled(key):
        if key not in table:
            raise pll.BenchError(f"{label}: the kick run saved no {key}")
        return choice(np.interp(instants, time, np.real(table[key])))
    holds = [f"vhold_p tank_p 0 dc {sampled('v(quiet_p)')}", f"vhold_n tank_n 0 dc {sampled('v(quiet_n)')}",
             f"vhold_tail tail_tie 0 dc {sampled('v(xquiet.tail_top)')}"]
    for index, node in enumerate(decks.held):
        holds.append(f"vhold{index} hold{index} 0 dc {sampled(f'v(xquiet.{node})')}")
        holds.append(f"lhold{index} hold{index} xosc.{node} 1e6")
    point.write_text(f".param band={band} tail={tail} vtune={vtune:.4f} short={int(short)} period={period:.5e}\n"
                     f".param f0={1 / period:.6e} points={POINTS} point=0\n")
    hold_file = folder / "holds.spice"
    hold_file.write_text("\n".join(holds) + "\n")
    (folder / "noise_osc.raw").unlink()
    say(f"{label}: kicks done at {cpu_used():.0f} s of CPU")

    # device noise at each bias point
    decks.run("noise_bias.sp", folder, [point, hold_file])
    base, harm = {}, {}
    for index in range(POINTS):
        for kind, store in (("base", base), ("harm", harm)):
            plot = noise.read_raw(folder / f"noise_{kind}_{index}.raw")
            for device, density in noise.device_densities(plot).items():
                store.setdefault(device, []).append(density ** 2)
    total = np.zeros(OFFSETS.size)
    contributions = {}
    for device in sorted(set(base) | set(harm)):
        if device not in base or device not in harm or len(base[device]) != POINTS or len(harm[device]) != POINTS:
            raise pll.BenchError(f"{label}: {device} is missing from some bias points")
        density = noise.phase_psd(at_points, np.array(harm[device]), OFFSETS, np.array(base[device]), tail_dc)
        contributions[device] = density
        total += density
    largest = sorted(contributions, key=lambda device: -contributions[device][2])[:4]
    say(f"{label}: L(1 MHz) {noise.dbc(total[2]):.1f} dBc/Hz, bias-point noise done at {cpu_used():.0f} s of CPU; "
        "largest at 1 MHz: " + ", ".join(f"{device} {100 * contributions[device][2] / total[2]:.0f} %"
                                          for device in largest))
    return {"psd": total, "period": period, "swing": swing, "tail_dc": tail_dc}


def instances(path, cells):
    """Subcircuit instances of a deck file as word lists, continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in cells:
            found.append(words)
    return found


def driven(path):
    """Nodes tied to a voltage source in a deck file."""
    nodes = {"0"}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("v") and len(words) > 2:
            nodes |= {words[1].lower(), words[2].lower()}
    return nodes


def loop_values(decks, lock):
    """Detector overlap, pump currents and noise, and the filter's R, C1 and C2 at the lock point."""
    folder = decks.bench.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    point = folder / "point.spice"
    point.write_text(f".param vtune={lock['vtune']:.4f}\n")
    log = decks.run("noise_loop.sp", folder, [point])
    values = {name: printed(log, name) for name in ("up_width", "dn_width", "up_current", "dn_current",
                                                    "low_capacitance", "high_conductance", "high_capacitance")}
    pump = noise.read_raw(folder / "noise_pump.raw")
    frequency = np.real(pump["frequency"])
    density = np.abs(pump["onoise_spectrum"]) ** 2
    if min(values["up_current"], values["dn_current"], values["high_conductance"]) <= 0:
        raise pll.BenchError("the pump or filter run gave a current or conductance that is not positive")
    overlap = (values["up_width"] + values["dn_width"]) / 2
    result = {
        "icp": (values["up_current"] + values["dn_current"]) / 2,
        "r": 1 / values["high_conductance"],
        "c1": values["low_capacitance"] - values["high_capacitance"],
        "c2_filter": values["high_capacitance"],
        "overlap": overlap,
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


def edge_jitter(decks, swing, period):
    """rms jitter of the feedback edge and of the detector's edges, from node noise at their crossings."""
    folder = decks.bench.folder / "edges"
    folder.mkdir(parents=True, exist_ok=True)
    path = ROOT / "benches" / "noise_path.sp"
    point = folder / "point.spice"
    point.write_text(f".param f0={1 / period:.6e} swing={swing:.4f}\n")
    decks.run("noise_chain.sp", folder, [path, point])
    table = noise.read_raw(folder / "noise_chain.raw")
    time = np.real(table["time"])
    half = decks.bench.vdd / 2

    def rises(node):
        return measure.crossings(time, np.real(table[f"v({node})"]), half, "rise")

    fb = measure.crossings(time, np.real(table["v(fb)"]), half, "fall")
    ref, up = rises("ref"), rises("up")
    if not (fb.size and ref.size and up.size):
        raise pll.BenchError("the path run shows no feedback, reference or up edge")
    fb_edge, ref_edge = fb[-1], ref[-1]
    late = up[up > ref_edge]
    if not late.size:
        raise pll.BenchError("no up edge follows the reference edge")
    up_edge = late[0]

    # transistor nodes of each group, and the crossings before its edge
    fixed = driven(path)
    groups = {"divider": set(), "detector": set()}
    held = set()
    gates, channels = set(), set()
    for words in instances(path, decks.cells):
        devices = vco_bench.mosfets(decks.cells, [words])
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
    windows = {"divider": [(fb_edge - 1.0e-9, fb_edge)], "detector": [(ref_edge, up_edge + 20e-12)]}
    points = []
    for group, nodes in groups.items():
        for node in sorted(nodes):
            wave = np.real(table[f"v({node})"])
            crossings = measure.crossings(time, wave, half, "both")
            inside = [t for t in crossings for start, stop in windows[group] if start <= t <= stop]
            if inside:
                moment = inside[-1]
                slope = abs(float(np.interp(moment, time[1:], np.diff(wave) / np.diff(time))))
                points.append((group, node, moment, slope))
    if not points:
        raise pll.BenchError("no node of the path switches before its edge")

    # noise of the slowest crossings, frozen at their crossing
    # The slowest edges carry most of the jitter. The rest take the median noise of those,
    # which keeps the noise runs to a fixed count.
    points.sort(key=lambda item: item[3])
    frozen, rest = points[:EDGE_POINTS], points[EDGE_POINTS:]
    held = sorted(held)
    instants = np.array([moment for _, _, moment, _ in frozen])
    lines = [f".param points={len(frozen)} point=0"]
    for index, node in enumerate(held):
        lines.append(f"vhold{index} hold{index} 0 dc {choice(np.interp(instants, time, np.real(table[f'v({node})'])))}")
        lines.append(f"lhold{index} hold{index} {node} 1e6")
    # chain one gain a crossing into the sense node, each gain 1 at its own point and 0 elsewhere
    for index, (_, node, _, _) in enumerate(frozen):
        below = "0" if index == 0 else f"sense{index - 1}"
        above = "sense" if index == len(frozen) - 1 else f"sense{index}"
        lines.append(f"esense{index} {above} {below} {node} 0 {{1*(point=={index})}}")
    holds = folder / "holds.spice"
    holds.write_text("\n".join(lines) + "\n")
    (folder / "noise_chain.raw").unlink()
    log = decks.run("noise_edges.sp", folder, [path, point, holds])
    totals = [float(value) for value in re.findall(r"^onoise_total\s*=\s*(\S+)", log, re.M)][:len(frozen)]
    if len(totals) != len(frozen) or not all(math.isfinite(value) and value > 0 for value in totals):
        raise pll.BenchError(f"the edge noise run gave {len(totals)} usable results for {len(frozen)} crossings")
    typical = float(np.median(totals))
    jitter = {group: 0.0 for group in groups}
    for (group, node, _, slope), total in zip(frozen, totals):
        jitter[group] += (total / slope) ** 2
    for group, node, _, slope in rest:
        jitter[group] += (typical / slope) ** 2
    # the dn side is the same flip-flop and path as the up side
    jitter["detector"] *= 2
    result = {group: math.sqrt(value) for group, value in jitter.items()}
    say(f"edge jitter from {len(points)} crossings, {len(frozen)} of them simulated: feedback path {result['divider'] * 1e15:.0f} fs, "
        f"detector {result['detector'] * 1e15:.0f} fs")
    return result


def temperature(bench):
    match = re.search(r"(?im)^\.temp\s+(\S+)", bench.header.read_text())
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise pll.BenchError(f"{bench.header}: no .temp line") from None


def search(bench):
    """Tail code, band and vtune for 5.0 GHz as the sequencer finds them, and Kvco there."""
    tail = 7
    while True:
        point = pll.oscillate(bench, f"trim_tail{tail}", MIDDLE_BAND, tail, PRESET, stop=SEARCH_RUN)
        say(f"tail code {tail}: {point['swing_v'] * 1e3:.0f} mV a side at band {MIDDLE_BAND}")
        if point["swing_v"] < AMP_HIGH or tail == 1:
            break
        tail -= 1

    low, high, seen = 0, 15, {}
    while high - low > 1:
        band = (low + high) // 2
        seen[band] = pll.oscillate(bench, f"band{band}", band, tail, PRESET, stop=SEARCH_RUN)["ghz"]
        say(f"band {band}: {seen[band]:.4f} GHz at {PRESET} V")
        if seen[band] > TARGET / 1e9:
            low = band
        else:
            high = band
    for band in (low, high):
        if band not in seen:
            seen[band] = pll.oscillate(bench, f"band{band}", band, tail, PRESET, stop=SEARCH_RUN)["ghz"]
            say(f"band {band}: {seen[band]:.4f} GHz at {PRESET} V")
    band = min((low, high), key=lambda b: abs(seen[b] - TARGET / 1e9))

    # tune for 5.0 GHz, then fit the curve around it
    other = PRESET + (0.15 if seen[band] < TARGET / 1e9 else -0.15)
    points = [(PRESET, seen[band]), (other, pll.oscillate(bench, "tune", band, tail, other, stop=SEARCH_RUN)["ghz"])]
    slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    if slope <= 0:
        raise pll.BenchError(f"tuning slope is not positive in band {band}")
    vtune = PRESET + (TARGET / 1e9 - seen[band]) / slope
    if not WINDOW[0] <= vtune <= WINDOW[1]:
        raise pll.BenchError(f"5.0 GHz needs vtune {vtune:.3f} V, outside the tuning window")
    points = [(vtune, pll.oscillate(bench, "fit_centre", band, tail, vtune, stop=SEARCH_RUN)["ghz"])]
    for side in (-0.1, 0.1):
        volts = min(max(vtune + side, WINDOW[0]), WINDOW[1])
        points.append((volts, pll.oscillate(bench, f"fit{len(points)}", band, tail, volts, stop=SEARCH_RUN)["ghz"]))
    fit = pll.fit_tuning(points, vtune)
    say(f"band {band}, tail code {tail}: 5.0 GHz at {vtune:.3f} V, Kvco {fit['kvco'] / 1e6:.0f} MHz/V")
    return {"band": band, "tail": tail, "vtune": vtune, "kvco": fit["kvco"]}


def main():
    parser = argparse.ArgumentParser(description="Phase noise and jitter budget, an estimate from .noise and the ISF.")
    parser.add_argument("--tail-only", action="store_true", help="run the tail filter's measure alone")
    parser.add_argument("--locked-only", action="store_true", help="leave out the tail filter's measure")
    args = parser.parse_args()
    bench = pll.Bench()
    decks = Decks(bench)
    say(f"noise bench at {bench.corner}: {len(decks.held)} oscillator nodes held at each bias point")
    say("every figure is an estimate from simulated sensitivities and device noise, not a noise simulation of the loop")

    # locked operating point
    lock = search(bench)
    say(f"search done at {cpu_used():.0f} s of CPU")

    # tail filter at the bottom, middle and top of the range, as designed and with the coil shorted
    points = {"bottom": (15, WINDOW[0]), "middle": (lock["band"], lock["vtune"]), "top": (0, WINDOW[1])}
    free = {}
    if args.locked_only:
        points = {"middle": points["middle"]}
    for name, (band, vtune) in points.items():
        guess = TARGET / 1e9 if name == "middle" else \
            pll.oscillate(bench, f"{name}_frequency", band, lock["tail"], vtune, stop=SEARCH_RUN)["ghz"]
        free[name] = oscillator(decks, name, band, lock["tail"], vtune, False, 1e-9 / guess)
        if not args.locked_only:
            free[f"{name}_shorted"] = oscillator(decks, f"{name}_shorted", band, lock["tail"], vtune, True,
                                                 free[name]["period"])
    gains = {}
    for name in points if not args.locked_only else ():
        designed = noise.dbc(free[name]["psd"][2])
        shorted = noise.dbc(free[f"{name}_shorted"]["psd"][2])
        measure.emit(f"pn_1mhz_{name}_dbc", designed)
        measure.emit(f"pn_1mhz_{name}_shorted_dbc", shorted)
        gains[name] = shorted - designed
    if gains:
        measure.emit("tail_gain_db", min(gains.values()))
    measure.emit("tail_code", lock["tail"])
    measure.emit("band_lock", lock["band"])
    say(f"tail filter measured at {cpu_used():.0f} s of CPU")
    if args.tail_only:
        measure.emit("cpu_s", cpu_used())
        return

    # loop values at the lock point
    values = loop_values(decks, lock)
    pin = pll.vtune_capacitance(bench, lock["band"], lock["tail"], lock["vtune"])
    c2 = values["c2_filter"] + pin + VTUNE_WIRE
    loop = Loop(values["icp"], lock["kvco"], values["r"], values["c1"], c2)
    say(f"loop: Kvco {lock['kvco'] / 1e6:.0f} MHz/V, C2 {c2 * 1e12:.2f} pF with {pin * 1e12:.2f} pF of tuning pin, "
        f"bandwidth {loop.bandwidth_hz() / 1e6:.2f} MHz, peaking {loop.peaking_db():.2f} dB")
    edges = edge_jitter(decks, free["middle"]["swing"], free["middle"]["period"])
    say(f"loop values and edges done at {cpu_used():.0f} s of CPU")

    # each source through the loop
    offsets = np.geomspace(JITTER_BAND[0], JITTER_BAND[1], 121)
    kelvin = temperature(bench) + 273.15
    sources = {
        "osc": ("vco", loglog(OFFSETS, free["middle"]["psd"], offsets)),
        "pump": ("pump", values["pump_psd"](offsets)),
        "resistor": ("resistor", noise.thermal(values["r"], kelvin)),
        "divider": ("reference", noise.edge_phase_psd(edges["divider"], pll.F_REF)),
        "detector": ("reference", noise.edge_phase_psd(edges["detector"], pll.F_REF)),
    }
    output = noise.locked(loop, offsets, sources)
    total = sum(output.values())
    with open(bench.folder / "phase_noise.csv", "w") as handle:
        handle.write("offset_hz," + ",".join(f"{name}_dbc" for name in output) + ",total_dbc\n")
        for index, offset in enumerate(offsets):
            row = [noise.dbc(output[name][index]) for name in output] + [noise.dbc(total[index])]
            handle.write(f"{offset:.6g}," + ",".join(f"{value:.3f}" for value in row) + "\n")
    powers = {name: noise.integrate(offsets, density, *JITTER_BAND) for name, density in output.items()}
    jitter = noise.jitter_s(offsets, total, TARGET, *JITTER_BAND)
    measure.emit("jitter_ps", jitter * 1e12)
    measure.emit("pn_1mhz_dbc", noise.dbc(loglog(offsets, total, 1e6)))
    for name, share in noise.shares(powers).items():
        measure.emit(f"share_{name}_pct", share)
    measure.emit("kvco_mhz_v", lock["kvco"] / 1e6)
    measure.emit("icp_ua", values["icp"] * 1e6)
    measure.emit("bandwidth_mhz", loop.bandwidth_hz() / 1e6)
    measure.emit("cpu_s", cpu_used())


if __name__ == "__main__":
    try:
        main()
    except (pll.BenchError, kit.KitError, measure.MeasureError, noise.NoiseError, LoopError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
