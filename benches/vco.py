#!/usr/bin/env python3
"""VCO bench"""

import csv
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fujclk import kit, measure  # noqa: E402

WINDOW = (0.40, 1.30)
PRESET = 0.85
TUNE_POINTS = [round(0.40 + 0.1 * k, 2) for k in range(10)]
TARGET_GHZ = 5.0
COVER_GHZ = (4.85, 5.03)
COUNT_MHZ = 12.5
AMP_OK = 0.15
AMP_HIGH = 0.45
MIDDLE_BAND = 7
TOP_CODE = 7
TEMPERATURES = (-40, 125)
L_DIFF = 1.2e-9
RUN_NS = 6.0
MEASURE_NS = 2.5
TRACES = ["tank_p", "tank_n", "tail", "tail_top"]

class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text())
    if not match:
        raise BenchError(f"{header}: no .param vdd")
    return header, netlist, folder, float(match[1])


# netlist reading
def subcircuits(text):
    """Map each subcircuit name to its ports and element lines."""
    found = {}
    current = None
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            found[current] = (ports, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def mosfets(cells, top):
    """Flatten instances down to kit MOSFETs: (name, d, g, s, b) as ngspice node names."""
    result = []

    def walk(path, words, mapping):
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower()
        nodes = [mapping(node) for node in nodes[:-1]]
        name = f"{path}.{words[0]}" if path else words[0]
        if re.match(r"sky130_fd_pr__[np]fet_", model):
            result.append((name, *nodes[:4]))
        elif model in cells:
            ports, body = cells[model]
            table = dict(zip((port.lower() for port in ports), nodes))

            def inner(node, table=table, name=name):
                node = node.lower()
                return "0" if node == "0" else table.get(node, f"{name}.{node}")
            for element in body:
                if element[0].lower().startswith("x"):
                    walk(name, element, inner)

    for words in top:
        walk("", words, str.lower)
    return result


# bench deck
def top_instances():
    return [["xvco", "tank_p", "tank_n", "tail_top", "tail_bot", "vtune", "b0", "b1", "b2", "b3",
             "t0", "t1", "t2", "pd", "vbank", "ipk_ref", "ckp", "ckn", "amp_ok", "amp_high",
             "vdda", "vssa", "vddd", "vssd", "vco"]]


def circuit(header, netlist, q, tune_source=False):
    lines = ["* vco bench", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'blocks' / 'vco.spice'}"]
    lines += [".options method=trap", "",
              "* supplies through the package",
              f".include {ROOT / 'benches' / 'package.spice'}",
              "vsupa vdda_pin 0 {vdd}", "xpkga vdda_pin vdda package", "vgnda vssa 0 0"]
    lines += ["vsupd vddd_pin 0 {vdd}", "xpkgd vddd_pin vddd package", "vgndd vssd 0 0",
              "xdecap vdda vssa vddd vssd decap"]
    lines += ["", "* bank rail until the bias block is in the bench",
              "vbank vbank_src 0 1.2", "rbank vbank_src vbank 1k",
              "xdecb vbank vssa sky130_fd_pr__cap_mim_m3_1 w=31 l=31", ""]
    if tune_source:
        lines += ["* tuning pin driven alone, to read its capacitance", f"vtune vtune 0 dc {PRESET} ac 1"]
    else:
        lines += ["* tuning voltage through a stand-in of the loop filter's C2",
                  f"vtune vtune_src 0 {PRESET}", "rtune vtune_src vtune 1k",
                  "xc2 vtune vssa sky130_fd_pr__cap_mim_m3_1 w=18 l=18"]
    lines += ["", "* band and tail codes from logic drivers"]
    for name in ("b0", "b1", "b2", "b3", "t0", "t1", "t2", "pd"):
        lines += [f"v{name} {name}_src 0 0", f"r{name} {name}_src {name} 200"]
    lines += ["", "* coils", f"xcoil tank_p tank_n vdda tank_coil q={q}",
              "xtailcoil tail_top tail_coil_bot tail_coil", "vtail tail_coil_bot tail_bot 0", "",
              "* differential kick to start the tank, since .ic on a tank node would fight the coil",
              "ikick tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)", ""]
    lines += ["* peak detector reference, sunk by the bias block", "iipk ipk_ref vssa 10u",
              " ".join(top_instances()[0]),
              "* qdiv clock inputs, 13 fF each as measured by charge per edge in the divider check deck",
              "cckp ckp vssd 13f", "cckn ckn vssd 13f"]
    return "\n".join(lines) + "\n"


def settings(vdd, band, code, vtune, temp=None):
    lines = [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(3)]
    lines.append(f"alter vtune dc={vtune}")
    if temp is not None:
        lines.append(f"option temp={temp}")
    return lines


def vector(trace):
    return "i(vtail)" if trace == "tail" else f"v({trace})"


class Runner:
    """One ngspice deck a batch of transients, each written to its own table."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.vdd = vdd
        self.decks = 0

    def batch(self, name, points, q=10, probes=None, temps=None):
        """Run (band, code, vtune) points and return one table per point."""
        traces = probes or TRACES
        vectors = " ".join(vector(trace) for trace in traces)
        control = [".control", f"save {vectors}"]
        files = []
        for index, (band, code, vtune) in enumerate(points):
            path = f"{name}_{index:03d}.dat"
            files.append(self.folder / path)
            # start each point from its own operating point, since a second tran resumes the last state
            control.append("reset")
            control += settings(self.vdd, band, code, vtune, temps[index] if temps else None)
            control += [f"tran 4p {RUN_NS}n 0 4p", f"wrdata {path} {vectors}", "destroy all"]
        control += [".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text(circuit(self.header, self.netlist, q) + "\n".join(control) + "\n")
        for stale in files:
            stale.unlink(missing_ok=True)
        kit.run(deck, self.folder)
        self.decks += 1
        return [measure.load_table(path, traces) for path in files]

    def tune_capacitance(self):
        """Small-signal capacitance of the vtune pin at the preset, in fF."""
        deck = self.folder / "vtune_cap.sp"
        out = self.folder / "vtune_cap.dat"
        out.unlink(missing_ok=True)
        control = [".control", *settings(self.vdd, MIDDLE_BAND, 0, PRESET), "ac lin 1 1e6 1e6",
                   f"wrdata {out.name} imag(i(vtune))", ".endc", ".end"]
        deck.write_text(circuit(self.header, self.netlist, 10, tune_source=True)
                        + "\n".join(control) + "\n")
        kit.run(deck, self.folder)
        self.decks += 1
        fields = out.read_text().split() if out.is_file() else []
        if len(fields) != 2:
            raise BenchError("the vtune capacitance run wrote no result")
        return abs(float(fields[1])) / (2 * math.pi * 1e6) * 1e15


# measurements
def settled(table):
    time = table["time"]
    return time >= time[-1] - MEASURE_NS * 1e-9


def oscillation(table, need_frequency=True):
    """Frequency in GHz, amplitude per side in V and core current in mA over the last window."""
    keep = settled(table)
    time = table["time"][keep]
    amp = measure.amplitude(time, table["tank_p"][keep])
    current = float(np.mean(table["tail"][keep])) * 1e3
    if not need_frequency and amp < 0.02:
        return math.nan, amp, current
    diff = table["tank_p"][keep] - table["tank_n"][keep]
    return measure.frequency(time, diff, 0.0) / 1e9, amp, current


def oxide(table, devices):
    keep = settled(table)

    def wave(node):
        return np.zeros(keep.sum()) if node == "0" else table[node][keep]
    worst, where = 0.0, ""
    for name, drain, gate, source, body in devices:
        for other, label in ((source, "gs"), (drain, "gd"), (body, "gb")):
            value = float(np.max(np.abs(wave(gate) - wave(other))))
            if value > worst:
                worst, where = value, f"{name} V{label}"
    return worst, where


def crossing(points, target):
    """vtune at which a rising tuning curve first reaches target, or None."""
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= target <= f1 and f1 > f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def slopes(points):
    """Kvco in MHz/V at the middle of each segment of a tuning curve."""
    return [((v0 + v1) / 2, (f1 - f0) / (v1 - v0) * 1e3) for (v0, f0), (v1, f1) in zip(points, points[1:])]


def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    cells = subcircuits(netlist.read_text())
    missing = {"vco_core", "cap_bank", "tail_dac", "peak_det", "vco_buf", "tank_coil", "tail_coil"} - set(cells)
    if missing:
        raise BenchError(f"{', '.join(sorted(missing))} not in the netlist; the vco bench runs the whole oscillator assembly")
    cells |= subcircuits((ROOT / "blocks" / "vco.spice").read_text())
    runner = Runner(folder, header, netlist, vdd)

    # amplitude and current at every tail code
    codes = range(1, TOP_CODE + 1)
    tables = runner.batch("amplitude", [(MIDDLE_BAND, code, PRESET) for code in codes])
    amps, currents = {}, {}
    for code, table in zip(codes, tables):
        frequency, amps[code], currents[code] = oscillation(table, need_frequency=False)
        print(f"code {code}: {amps[code] * 1e3:.0f} mV per side, {currents[code]:.2f} mA, "
              f"{frequency:.3f} GHz", flush=True)
    starts = [code for code in codes if amps[code] >= AMP_OK]
    if not starts:
        raise BenchError("no tail code reaches the start-up amplitude")
    start_code = starts[0]
    trim_code = TOP_CODE
    for code in range(start_code, TOP_CODE + 1):
        if amps[code] > AMP_HIGH:
            trim_code = max(code - 1, start_code)
            break
    print(f"start-up at code {start_code}, trimmed to code {trim_code}", flush=True)

    # every band at both ends of the window
    grid = [(band, trim_code, vtune) for band in range(16) for vtune in WINDOW]
    tuning = {}
    for (band, _, vtune), table in zip(grid, runner.batch("tuning", grid)):
        tuning[band, vtune] = oscillation(table)[0]
        print(f"band {band}: {tuning[band, vtune]:.3f} GHz at {vtune:.2f} V", flush=True)

    # the preset only in the bands that can be nearest 5 GHz there
    # A straight line between the ends ranks the bands, and the simulated preset decides.
    def preset_points(bands):
        points = [(band, trim_code, PRESET) for band in bands if (band, PRESET) not in tuning]
        for (band, _, vtune), table in zip(points, runner.batch(f"preset{len(tuning)}", points) if points else []):
            tuning[band, vtune] = oscillation(table)[0]
            print(f"band {band}: {tuning[band, vtune]:.3f} GHz at {vtune:.2f} V", flush=True)

    share = (PRESET - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    guess = {band: tuning[band, WINDOW[0]] + share * (tuning[band, WINDOW[1]] - tuning[band, WINDOW[0]])
             for band in range(16)}
    nearest = sorted(range(16), key=lambda band: abs(guess[band] - TARGET_GHZ))[:2]
    preset_points(sorted({band + step for band in nearest for step in (-1, 0, 1)} & set(range(16))))
    band_5g = min((band for band in range(16) if (band, PRESET) in tuning),
                  key=lambda band: abs(tuning[band, PRESET] - TARGET_GHZ))
    preset_points([band for band in (band_5g - 1, band_5g + 1) if 0 <= band < 16])

    # fine sweep of the band nearest 5 GHz, reusing its two window ends
    inner = [vtune for vtune in TUNE_POINTS if vtune not in WINDOW]
    tables = runner.batch("kvco", [(band_5g, trim_code, vtune) for vtune in inner])
    found = {vtune: oscillation(table)[0] for vtune, table in zip(inner, tables)}
    curve = [(vtune, found[vtune] if vtune in found else tuning[band_5g, vtune]) for vtune in TUNE_POINTS]
    for vtune, frequency in curve:
        print(f"band {band_5g}: {frequency:.4f} GHz at {vtune:.2f} V", flush=True)
    vtune_5g = crossing(curve, TARGET_GHZ)
    if vtune_5g is None:
        raise BenchError(f"band {band_5g} does not reach {TARGET_GHZ} GHz inside the window")
    gains = slopes(curve)
    kvco = float(np.interp(vtune_5g, [v for v, _ in gains], [k for _, k in gains]))
    near = [k for v, k in gains if abs(v - vtune_5g) <= 0.45 + 1e-9]
    steps = [abs(tuning[band, PRESET] - tuning[band + 1, PRESET]) * 1e3
             for band in (band_5g - 1, band_5g) if 0 <= band < 15]

    # frequency moved by the tail, band and vtune held. The sequencer trims the tail before
    # its final band decision, so after it only a step back of one code (amp_high rechecked)
    # can move the frequency; the larger moves are printed for the record.
    back_code = max(trim_code - 1, start_code)
    shift_codes = [start_code, back_code, trim_code, TOP_CODE]
    unique = sorted(set(shift_codes))
    tables = runner.batch("shift", [(band_5g, code, vtune_5g) for code in unique])
    by_code = {code: oscillation(table)[0] for code, table in zip(unique, tables)}
    shifted = [by_code[code] for code in shift_codes]
    shift = (shifted[3] - shifted[0]) * 1e3
    trim_shift = (shifted[2] - shifted[0]) * 1e3
    back_shift = (shifted[2] - shifted[1]) * 1e3
    print(f"tail code {start_code} to {trim_code}: {trim_shift:+.1f} MHz, "
          f"to {TOP_CODE}: {shift:+.1f} MHz, {back_code} to {trim_code}: {back_shift:+.1f} MHz", flush=True)

    # held codes across the temperature range
    tables = runner.batch("drift", [(band_5g, trim_code, vtune_5g)] * 2, temps=list(TEMPERATURES))
    cold, hot = (oscillation(table)[0] for table in tables)
    drift = (hot - cold) * 1e3
    print(f"held codes: {cold:.4f} GHz at {TEMPERATURES[0]} C, {hot:.4f} GHz at {TEMPERATURES[1]} C",
          flush=True)

    # gate oxide at coil Q 12 and the top code
    devices = mosfets(cells, top_instances())
    nodes = sorted({node for device in devices for node in device[1:]} - {"0"})
    points = [(band, TOP_CODE, vtune) for band in (0, 15) for vtune in WINDOW]
    tables = runner.batch("oxide", points, q=12, probes=TRACES + nodes)
    worst, where = 0.0, ""
    for (band, _, vtune), table in zip(points, tables):
        value, device = oxide(table, devices)
        print(f"band {band} at {vtune:.2f} V, Q 12, code {TOP_CODE}: {value:.3f} V on {device}", flush=True)
        if value > worst:
            worst, where = value, device
    print(f"worst gate oxide on {where}", flush=True)

    cap = runner.tune_capacitance()
    print(f"vtune pin: {cap:.0f} fF at {PRESET} V", flush=True)

    # tuning table for the plot
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune", "ghz"])
        rows = dict(tuning) | {(band_5g, vtune): frequency for vtune, frequency in curve}
        for (band, vtune), frequency in sorted(rows.items()):
            writer.writerow([band, f"{vtune:.2f}", f"{frequency:.5f}"])

    # figures
    bands = [(tuning[band, WINDOW[0]], tuning[band, WINDOW[1]]) for band in range(16)]
    low = min(min(pair) for pair in bands)
    high = max(max(pair) for pair in bands)
    step = max(steps)
    spare = 0.45 * min(near) - 1.3 * (step / 2 + COUNT_MHZ) - abs(drift) - abs(back_shift)
    # extra load per side that would pull the top band under the coverage
    c_diff = 1 / ((2 * math.pi * high * 1e9) ** 2 * L_DIFF)
    margin = 4 * c_diff * (high - COVER_GHZ[1]) / high * 1e15
    measure.emit("band_low_ghz", low)
    measure.emit("band_high_ghz", high)
    measure.emit("overlap_pct", measure.band_overlap_pct(bands))
    measure.emit("oxide_v", worst)
    for code in codes:
        measure.emit(f"amp_mv_code{code}", amps[code] * 1e3)
    for code in codes:
        measure.emit(f"core_ma_code{code}", currents[code])
    measure.emit("core_mw_trim", currents[trim_code] * vdd)
    measure.emit("kvco_mhz_v", kvco)
    measure.emit("kvco_min_mhz_v", min(near))
    measure.emit("kvco_max_mhz_v", max(near))
    measure.emit("step_mhz", step)
    measure.emit("tail_shift_mhz", shift)
    measure.emit("trim_shift_mhz", trim_shift)
    measure.emit("step_back_shift_mhz", back_shift)
    measure.emit("drift_mhz", drift)
    measure.emit("budget_spare_mhz", spare)
    measure.emit("band_5g", band_5g)
    measure.emit("vtune_5g_v", vtune_5g)
    measure.emit("start_code", start_code)
    measure.emit("trim_code", trim_code)
    measure.emit("vtune_cap_ff", cap)
    measure.emit("load_margin_ff", margin)
    print(f"{runner.decks} ngspice decks", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, kit.KitError, measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
