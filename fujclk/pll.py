"""PLL decks for the loop and power benches"""

import os
import pathlib
import re
import resource
import sys

import numpy as np

from fujclk import kit, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
STANDIN = ROOT / "model" / "standin"

F_REF = 156.25e6
T_REF = 1 / F_REF
N_DIV = 32
F_TARGET = F_REF * N_DIV
MAXSTEP = 5e-12
LANES = [f"clk_{phase}{lane}" for phase in ("i", "q", "ib", "qb") for lane in range(4)]


class BenchError(RuntimeError):
    pass


class Bench:
    """One bench run: the corner's header and netlist, a work folder, ngspice runs."""

    def __init__(self, standins=()):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)} (run through `signoff sim`)")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError as exc:
            raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from exc
        self.corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        self.standins = tuple(standins)
        for name in self.standins:
            if not (STANDIN / f"{name}.spice").is_file():
                raise BenchError(f"no stand-in for {name}")
        self.cells = self._cells()
        self.runs = 0

    # assemble the leaf cells, with stand-ins swapped in
    def _cells(self):
        text = self.netlist.read_text()
        subckts = {match.group(1).lower(): match.group(0)
                   for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text)}
        for name in self.standins:
            subckts[name] = (STANDIN / f"{name}.spice").read_text()
        parts = list(subckts.values())
        if "vco" not in self.standins:
            parts.append((ROOT / "blocks" / "vco.spice").read_text())
        parts.append((ROOT / "blocks" / "fujclk.spice").read_text())
        return "\n".join(parts)

    def subckt_nodes(self, name):
        """Inner nodes of a leaf subcircuit, for initial conditions."""
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*(?:\n\+[^\n]*)*)(.*?)^\.ends", self.cells)
        if not match:
            raise BenchError(f"no subcircuit {name}")
        ports = set(match.group(1).replace("\n+", " ").lower().split())
        nodes = set()
        for line in match.group(2).splitlines():
            fields = line.split()
            if not fields or fields[0][0] in "*.+$":
                continue
            kind = fields[0][0].lower()
            count = {"r": 2, "c": 2, "l": 2}.get(kind)
            if count is None and kind == "x":
                count = len([f for f in fields[1:] if "=" not in f]) - 1
            for node in fields[1:1 + (count or 0)]:
                node = node.lower()
                if node not in ports and node not in ("0", "gnd"):
                    nodes.add(node)
        return sorted(nodes)

    def run(self, name, body, wave_names, analysis, save=True, klu=True):
        """Write and run one deck, return its table of waves, or its log if it saves none.

        Decks run with the KLU solver unless klu is False. Whole-IP decks take ngspice's
        Sparse 1.3 solver: at ff_1v89_m40C their operating point fails with KLU in gmin and
        source stepping and in the transient fallback, and converges by source stepping with
        Sparse 1.3, which costs about 1.75 times KLU's CPU in the transient at typical
        (doc/notes/loop-ff-operating-point.md).
        """
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        out = self.folder / f"{name}.txt"
        probes = " ".join(wave_names)
        solver = "klu " if klu else ""
        deck.write_text(
            f"* fujclk {name}\n"
            f".include {self.header}\n"
            f"{self.cells}\n{body}\n"
            f".options {solver}method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5\n"
            ".control\n"
            + (f"save {probes}\n" if save else "") +
            f"{analysis}\n"
            + (f"wrdata {out} {probes}\n" if wave_names else "") +
            ".endc\n.end\n")
        if out.exists():
            out.unlink()
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            log = kit.run(deck, self.folder)
        except kit.KitError as exc:
            raise BenchError(str(exc)) from exc
        stop = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s = (stop.ru_utime - start.ru_utime) + (stop.ru_stime - start.ru_stime)
        if not wave_names:
            return log
        labels = [re.sub(r"[^a-z0-9]+", "_", wave.lower()).strip("_") for wave in wave_names]
        try:
            return measure.load_table(out, labels)
        except measure.MeasureError as exc:
            raise BenchError(str(exc)) from exc


def say(text):
    print(text, flush=True)


# stimulus around the top
def supplies(vdd, decap=True):
    """Both rails from {vdd} through the package, with the IP's decoupling unless the top brings its own."""
    text = f"""* supplies through the package
.include {ROOT / "benches" / "package.spice"}
vdda vdda_pin 0 {vdd}
xpackage_a vdda_pin vdda package
vddd vddd_pin 0 {vdd}
xpackage_d vddd_pin vddd package
vssa vssa 0 0
vssd vssd 0 0
"""
    if decap:
        text += "* the IP's own decoupling\nxdecap vdda vssa vddd vssd decap\n"
    return text


def level(name, value, vdd):
    """A static control input through a driver resistance."""
    return f"v{name} {name}_src 0 {vdd if value else 0}\nr{name} {name}_src {name} 1k\n"


def steps(name, changes, vdd, edge=50e-12):
    """A control input that changes at given times, with real edges."""
    points = []
    state = changes[0][1]
    points.append(f"0 {vdd if state else 0}")
    for time, value in changes[1:]:
        points.append(f"{time:.6e} {vdd if state else 0}")
        state = value
        points.append(f"{time + edge:.6e} {vdd if state else 0}")
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {name} 1k\n"


def reference(vdd, delay, edge=50e-12):
    return (f"* reference through its source impedance\n"
            f"vref ref_src 0 pulse(0 {vdd} {delay:.6e} {edge} {edge} {T_REF / 2 - edge:.6e} {T_REF:.6e})\n"
            f"rref ref_src ref 100\n")


def coils(q=10):
    return (f"* coils outside the IP\n"
            f"xtank tank_p tank_n tank_ct tank_coil q={q}\n"
            f"xtail tail_top tail_bot tail_coil\n"
            "* differential kick to start the tank, since .ic on a tank node would fight the coil\n"
            "ikick tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)\n")


def lane_loads(samplers=True):
    """25 fF wire branch and a 40 fF sampler on each lane output.

    The sampler is a kit inverter of 37.7 fF input plus 2.3 fF. Where the lanes stay gated
    (samplers=False) only its input capacitance matters, and a 40 fF capacitor stands for it,
    which saves the 640 transistors of sixteen kit inverters in every time step.
    """
    lines = ["* lane loads"]
    for lane in LANES:
        lines.append(f"rw_{lane} {lane} {lane}_far 20")
        lines.append(f"cwn_{lane} {lane} vssd 12.5f")
        lines.append(f"cwf_{lane} {lane}_far vssd 12.5f")
        if samplers:
            lines.append(f"xs_{lane} {lane}_far vssd vssd vddd vddd {lane}_s sky130_fd_sc_hd__clkinv_16")
            lines.append(f"cs_{lane} {lane}_far vssd 2.3f")
        else:
            lines.append(f"cs_{lane} {lane}_far vssd 40f")
    return "\n".join(lines) + "\n"


def codes(band, tail, vdd):
    text = ""
    for bit in range(4):
        text += level(f"band{bit}", (band >> bit) & 1, vdd)
    for bit in range(3):
        text += level(f"tail{bit}", (tail >> bit) & 1, vdd)
    return text


TOP_PORTS = ("ref " + " ".join(LANES) + " tank_p tank_n tank_ct tail_top tail_bot "
             "band0 band1 band2 band3 tail0 tail1 tail2 icp0 icp1 hold preset arm late_clr pfd_rst div_rst "
             "gate_en bypass pd amp_ok amp_high late fb cclk vdda vssa vddd vssd")


def top(vdd, band, tail, controls, ref_delay, q=10, samplers=True):
    """The whole IP with its coils, supplies, codes, reference and lane loads."""
    body = supplies(vdd, decap=False) + coils(q) + codes(band, tail, vdd)
    body += level("icp0", 1, vdd) + level("icp1", 0, vdd)
    for name in ("hold", "preset", "arm", "late_clr", "pfd_rst", "div_rst", "gate_en", "bypass", "pd"):
        body += controls.get(name) or level(name, 0, vdd)
    body += reference(vdd, ref_delay)
    body += lane_loads(samplers)
    body += f"* the IP\nxdut {TOP_PORTS} fujclk\n"
    for name in ("amp_ok", "amp_high", "late", "fb", "cclk"):
        body += f"cl_{name} {name} vssd 10f\n"
    return body


# oscillator alone, for presets
def vco_deck(vdd, band, tail, vtune, q=10, dividers=False, release=None):
    body = supplies(vdd) + coils(q) + codes(band, tail, vdd)
    body += "rct tank_ct vdda 0.05\n"
    body += level("pd", 0, vdd)
    body += f"* tuning voltage from a filter-like source\nvtune vtune_src 0 {vtune}\nrtune vtune_src vtune 1k\nctune vtune 0 20p\n"
    body += ("* bias block for the bank rail and the detector\n"
             "xbias pd icp_ref ipk_ref vbank vdda vssa bias\n"
             "rcpload icp_ref vdda 20k\n")
    body += ("xvco tank_p tank_n tail_top tail_bot vtune band0 band1 band2 band3 tail0 tail1 tail2 pd vbank "
             "ipk_ref ckp ckn amp_ok amp_high vdda vssa vddd vssd vco\n")
    body += "cl_ok amp_ok vssd 10f\ncl_high amp_high vssd 10f\n"
    if dividers:
        body += steps("div_rst", [(0, 1), (release, 0)], vdd)
        body += "xqdiv ckp ckn pd i q ib qb vddd vssd qdiv\nxdiv i div_rst pd fb cclk vddd vssd div16\n"
        body += "cl_fb fb vssd 30f\ncl_cclk cclk vssd 30f\n"
        body += "cl_i i vssd 25f\ncl_q q vssd 25f\ncl_ib ib vssd 25f\ncl_qb qb vssd 25f\n"
    else:
        body += "cl_ckp ckp vssd 15f\ncl_ckn ckn vssd 15f\n"
    return body


def oscillate(bench, label, band, tail, vtune, stop=12e-9, dividers=False, release=None):
    """Frequency and swing of the oscillator at fixed codes."""
    waves = ["v(tank_p)", "v(ckp)"] + (["v(fb)"] if dividers else [])
    table = bench.run(label, vco_deck(bench.vdd, band, tail, vtune, dividers=dividers, release=release),
                      waves, f"tran 1p {stop:.3e} 0 {MAXSTEP:.1e}")
    time = table["time"]
    window = time > stop - 4e-9
    try:
        freq = measure.frequency(time[window], table["v_ckp"][window], bench.vdd / 2)
        swing = measure.amplitude(time[window], table["v_tank_p"][window])
    except measure.MeasureError as exc:
        raise BenchError(f"{label}: oscillator gave no clean cycles ({exc})") from exc
    if swing < 0.15 and "vco" not in bench.standins:
        raise BenchError(f"{label}: the tank swings only {swing * 1000:.0f} mV per side, under the start-up flag")
    result = {"ghz": freq / 1e9, "swing_v": swing}
    if dividers:
        edges = measure.crossings(time, table["v_fb"], bench.vdd / 2, "rise")
        edges = edges[edges > release]
        if edges.size == 0:
            raise BenchError(f"{label}: no feedback edge after the divider reset")
        result["latency_s"] = edges[0] - release
    return result


def presets(bench, swing_max=0.45):
    """Tail code, band and tuning voltage for 5.0 GHz, found as the sequencer would.

    The tail is trimmed first (highest code below amp_high's 0.45 V), then the band nearest
    5.0 GHz at the 0.85 V preset is found by bisection, then vtune by a secant step, and the
    tuning curve is fitted through three points around it.
    """
    middle = 8
    tail = 7
    while True:
        point = oscillate(bench, f"preset_tail{tail}", middle, tail, 0.85)
        say(f"tail code {tail}: {point['swing_v'] * 1000:.0f} mV per side, {point['ghz']:.3f} GHz")
        if point["swing_v"] < swing_max or tail == 1:
            break
        tail -= 1

    low, high = 0, 15
    seen = {}
    while high - low > 1:
        band = (low + high) // 2
        seen[band] = oscillate(bench, f"preset_band{band}", band, tail, 0.85)["ghz"]
        say(f"band {band}: {seen[band]:.4f} GHz at 0.85 V")
        if seen[band] > F_TARGET / 1e9:
            low = band
        else:
            high = band
    for band in (low, high):
        if band not in seen:
            seen[band] = oscillate(bench, f"preset_band{band}", band, tail, 0.85)["ghz"]
            say(f"band {band}: {seen[band]:.4f} GHz at 0.85 V")
    band = min((low, high), key=lambda b: abs(seen[b] - F_TARGET / 1e9))

    points = [(0.85, seen[band])]
    vtune_b = 0.85 + (0.15 if seen[band] < F_TARGET / 1e9 else -0.15)
    points.append((vtune_b, oscillate(bench, "preset_vtune_b", band, tail, vtune_b)["ghz"]))
    slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    if slope <= 0:
        raise BenchError(f"tuning slope is not positive in band {band}: {slope * 1000:.1f} MHz/V")
    vtune = 0.85 + (F_TARGET / 1e9 - points[0][1]) / slope
    if not 0.40 <= vtune <= 1.30:
        raise BenchError(f"5.0 GHz needs vtune {vtune:.3f} V, outside 0.40..1.30 V")
    points = [(vtune, oscillate(bench, "preset_fit0", band, tail, vtune)["ghz"])]
    for side in (-0.15, 0.15):
        volts = min(max(vtune + side, 0.40), 1.30)
        points.append((volts, oscillate(bench, f"preset_fit{len(points)}", band, tail, volts)["ghz"]))
    fit = fit_tuning(points, vtune)
    say(f"band {band}, tail {tail}: 5.0 GHz at {vtune:.3f} V ({points[0][1]:.4f} GHz there), "
        f"Kvco {fit['kvco'] / 1e6:.0f} MHz/V")
    return {"band": band, "tail": tail, "vtune": vtune, **fit}


def fit_tuning(points, centre):
    """Quadratic through three (vtune, GHz) points, as f, slope and curvature at centre."""
    volts = np.array([point[0] for point in points]) - centre
    freqs = np.array([point[1] for point in points]) * 1e9
    if len(set(np.round(volts, 6))) != 3:
        raise BenchError("the tuning fit needs three distinct tuning voltages")
    curve, slope, value = np.polyfit(volts, freqs, 2)
    return {"fcentre": float(value), "vcentre": centre, "kvco": float(slope), "kcurve": float(curve)}


def vtune_capacitance(bench, band, tail, vtune):
    """Small-signal capacitance of the oscillator's tuning pin, in F."""
    body = vco_deck(bench.vdd, band, tail, vtune).replace(
        f"vtune vtune_src 0 {vtune}\nrtune vtune_src vtune 1k\nctune vtune 0 20p\n",
        f"vtune vtune 0 dc {vtune} ac 1\n")
    analysis = ("ac lin 1 1e6 1e6\nlet cap_f = abs(imag(i(vtune)))/(2*pi*1e6)\n"
                "let cap_value = real(cap_f)\necho \"vtune_cap_f = $&cap_value\"")
    log = bench.run("vtune_cap", body, [], analysis, save=False)
    match = re.search(r"^vtune_cap_f = (\S+)$", log, re.M)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise BenchError("no tuning-pin capacitance in the AC run's log") from None


def settling(vdd, model, controls, ref_delay, vtune_cap):
    """Detector, pump, filter and bias on transistors around the fitted oscillator and dividers."""
    body = supplies(vdd)
    body += level("icp0", 1, vdd) + level("icp1", 0, vdd)
    for name in ("hold", "preset", "arm", "late_clr", "pfd_rst", "div_rst", "pd"):
        body += controls.get(name) or level(name, 0, vdd)
    body += reference(vdd, ref_delay)
    body += f"""* behavioural oscillator and dividers, fitted at this corner
.include {ROOT / "model" / "osc_div.spice"}
xosc vtune div_rst fb vddd vssd osc_div fcentre={model['fcentre']:.6e} vcentre={model['vcentre']:.5f}
+ kvco={model['kvco']:.5e} kcurve={model['kcurve']:.5e} latency={model['latency']:.5e}
* measured small-signal capacitance of the oscillator's tuning pin
cvaractor vtune vssa {vtune_cap:.4e}
* detector, pump, filter and bias as in the top
xpfd ref fb pfd_rst up upb dn dnb vddd vssd pfd
xcp up upb dn dnb vtune hold preset arm late_clr late icp0 icp1 icp_ref pd vdda vssa cp
xfilter vtune vssa loop_filter
xbias pd icp_ref ipk_ref vbank vdda vssa bias
* the peak detector's bias mirror and the bank rail's load, as in the top
xpeak_diode ipk_ref ipk_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbank vbank vssa 100f
* wire loads as in the top
cw_fb fb vssd 30f
cw_up up vssd 20f
cw_upb upb vssd 20f
cw_dn dn vssd 20f
cw_dnb dnb vssd 20f
cw_vtune vtune vssa 40f
cw_ref ref vssd 40f
cw_late late vssd 30f
"""
    return body


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def filter_ic(bench, vtune):
    nodes = bench.subckt_nodes("loop_filter")
    return " ".join(f"v(xdut.xfilter.{node})={vtune:.4f}" for node in nodes)


def phase_trace(table, vdd, start, least=12):
    """Reference edges after the detector's release, their phase errors, and the feedback edges."""
    ref = measure.crossings(table["time"], table["v_ref"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["v_fb"], vdd / 2, "rise")
    ref = ref[ref > start]
    fb = fb[fb > start - T_REF / 2]
    if ref.size < least or fb.size < least:
        raise BenchError(f"too few edges after the detector release ({ref.size} reference, {fb.size} feedback)")
    return ref, measure.phase_errors(ref, fb), fb


def cycles_between(clock_edges, fb_edges):
    """Oscillator edges in each feedback period."""
    if fb_edges.size < 2:
        raise BenchError("fewer than two feedback edges")
    return np.diff(np.searchsorted(clock_edges, fb_edges))


def stats_last(errors, count=10):
    if errors.size < count:
        raise BenchError(f"fewer than {count} reference cycles")
    return float(np.max(np.abs(errors[-count:])))


def rise_times(time, wave, low, high):
    """Time from low to high of every whole rising edge."""
    starts = measure.crossings(time, wave, low, "rise")
    ends = measure.crossings(time, wave, high, "rise")
    falls = measure.crossings(time, wave, low, "fall")
    widths = []
    for start in starts:
        after = ends[ends > start]
        if after.size == 0:
            continue
        # skip a runt that falls back below low before it reaches high
        if np.any((falls > start) & (falls < after[0])):
            continue
        widths.append(after[0] - start)
    if not widths:
        raise BenchError(f"no whole rising edge from {low:.3f} V to {high:.3f} V")
    return np.array(widths)


def peak_to_peak(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise BenchError("too few points in the ripple window")
    return float(np.ptp(wave[window]))


def window_mean(time, wave, start, stop):
    """Time average of the wave from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))


def pulse_steps(time, wave, edges, errors, settle=2e-9, margin=0.5e-9, span=0.4e-9):
    """Step of the wave across each detector pulse, from before it starts to after reset.

    A pulse starts at the earlier of the two edges, so the step is taken from the mean over
    `span` ending |error| and 0.5 ns ahead of the reference edge to the mean over `span`
    starting 2 ns after it, because at ss_1v71_125C the pump acts 0.7 to 1.1 ns after the
    reference edge. The means remove the 10 GHz ripple of up to 20 mV peak to peak that the
    tank leaves on vtune. C2 still drifts towards C1 with the filter's 12 ns, so the drift
    measured between pulses is taken off each step.
    """
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.size == 0 or edges.size != errors.size:
        raise BenchError("edges and errors must be equal, one or more")
    before = edges - np.abs(errors) - margin
    after = edges + settle
    if before[0] - span < time[0] or after[-1] + span > time[-1]:
        raise BenchError("a detector pulse lies outside the simulated time")
    opening = np.array([window_mean(time, wave, start - span, start) for start in before])
    closing = np.array([window_mean(time, wave, stop, stop + span) for stop in after])
    steps = closing - opening
    if edges.size < 2:
        return steps

    # take off the drift between pulses, from the quiet stretch after each pulse
    quiet = (opening[1:] - closing[:-1]) / ((before[1:] - span / 2) - (after[:-1] + span / 2))
    quiet = np.append(quiet, quiet[-1])
    return steps - quiet * ((after + span / 2) - (before - span / 2))


def samples_before(time, wave, edges, lead=0.5e-9):
    """The wave just ahead of each edge, before the detector acts on it."""
    when = np.asarray(edges) - lead
    if when.size == 0 or when[0] < time[0] or when[-1] > time[-1]:
        raise BenchError("edges outside the simulated time")
    return np.interp(when, time, wave)


def correction_sign(errors, steps):
    """1 when vtune steps against the phase error at the detector's pulses, -1 when with it.

    A late reference (positive error) must step vtune down.
    """
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if errors.size != steps.size or errors.size == 0:
        raise BenchError("errors and vtune steps must be equal, one or more")
    work = float(np.sum(errors * steps))
    if work == 0 or not np.isfinite(work):
        raise BenchError("vtune did not step, so the correction has no sign")
    return 1.0 if work < 0 else -1.0


def model_error_pct(transistor, model, start_error):
    """Largest difference of the model's cycle errors from the transistors', in % of the start."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.size == 0 or model.size < transistor.size:
        raise BenchError(f"the model gave {model.size} cycles for {transistor.size} of the transistors")
    if not np.all(np.isfinite(model)):
        raise BenchError("the model's phase errors hold nan or inf")
    if abs(start_error) < 1e-12:
        raise BenchError(f"start error {start_error * 1e12:.2f} ps is too small to scale the difference")
    return 100 * float(np.max(np.abs(model[:transistor.size] - transistor))) / abs(start_error)
