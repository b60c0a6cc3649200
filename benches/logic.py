#!/usr/bin/env python3
# sequencer bench around the behavioural loop

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
PARAMS = ROOT / "model" / "params" / "tt_1v80_27C.spice"
MODEL_FILES = [ROOT / "model" / "pll_analog.spice", ROOT / "model" / "ctrl_cosim.spice"]
OSDI_SOURCES = [ROOT / "model" / "fujclk_osc.va", ROOT / "model" / "fujclk_pfdcp.va"]
HARNESS = ROOT / "benches" / "logic_harness.sp"
DECKS = ["logic_start", "logic_fail", "logic_early_loss", "logic_no_lock"]

REF_PERIOD = 6.4e-9
LCLK_PERIOD = 2 * REF_PERIOD
LOCK_BUDGET = 25e-6
RAMP_BUDGET = 0.5e-6 + 2e-6
RELOCK_BUDGET = 3e-6 + 3.3e-6
HELD_TUNING = 25e-3
PRESET = 0.85
PRESET_SPAN = 0.2
TIMEOUT = 768 * LCLK_PERIOD
RECOUNT = 416 * LCLK_PERIOD
FILTER_STATE = "xanalog.zero"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    pass


def number(text):
    """A SPICE number such as 25.5u, 100n or 1e9."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise BenchError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def deck_params(path):
    """The .param values of a case deck, which set the times of its events."""
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name] = number(value)
    return values


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} failed ({log_name}): " + " | ".join(tail))
    return result.stdout


def figure(text, name):
    """Read one `name = number` line; a missing or garbled figure is an error."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    try:
        return float(found[0])
    except ValueError as exc:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from exc


def synthesis_counts(stat):
    """Cells and latches from the last statistics table that Yosys printed."""
    tables = stat.split("=== fujclk_ctrl ===")
    if len(tables) < 2:
        raise BenchError("no statistics for fujclk_ctrl in the synthesis log")
    table = tables[-1]
    cells = re.search(r"^\s*(\d+)\s+cells\s*$", table, re.MULTILINE)
    if not cells:
        raise BenchError("no cell count in the synthesis statistics")
    latches = sum(int(count) for count, kind in re.findall(r"^\s*(\d+)\s+(\S+)\s*$", table, re.MULTILINE)
                  if "latch" in kind.lower())
    return int(cells.group(1)), latches


class Trace:
    """Signals written by wrdata, levels judged at half the supply."""

    def __init__(self, path, vdd):
        if not path.exists():
            raise BenchError(f"{path.name} was not written")
        lines = path.read_text().splitlines()
        if len(lines) < 3:
            raise BenchError(f"{path.name} holds no data")
        names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()]
        try:
            data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
        except ValueError as exc:
            raise BenchError(f"{path.name} is garbled: {exc}") from exc
        if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "time":
            raise BenchError(f"{path.name} does not have one column a signal after time")
        self.time = data[:, 0]
        self.columns = {name: data[:, index] for index, name in enumerate(names)}
        self.vdd = vdd

    def analog(self, name, time):
        return float(np.interp(time, self.time, self.columns[name]))

    def digital(self, name):
        return self.columns[name] > self.vdd / 2

    def level(self, name, time):
        index = min(np.searchsorted(self.time, time), len(self.time) - 1)
        return bool(self.digital(name)[index])

    def edges(self, name, rising=True, start=0.0, stop=np.inf):
        high = self.digital(name)
        change = np.flatnonzero(high[1:] & ~high[:-1]) if rising else np.flatnonzero(~high[1:] & high[:-1])
        times = self.time[change + 1]
        return times[(times >= start) & (times <= stop)]

    def first(self, name, rising=True, start=0.0, stop=np.inf):
        times = self.edges(name, rising, start, stop)
        return float(times[0]) if len(times) else None

    def always(self, name, value, start, stop):
        window = (self.time >= start) & (self.time <= stop)
        return bool(np.all(self.digital(name)[window] == value))

    def code(self, prefix, width, time):
        return sum(self.level(f"{prefix}{bit}", time) << bit for bit in range(width))


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = []

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition

    def report(self):
        if self.failures:
            for message in self.failures:
                print(f"case {self.name}: FAIL {message}", flush=True)
        else:
            print(f"case {self.name}: pass", flush=True)


def loss_times(cycle, cycles):
    start = 1e-9 + cycle * REF_PERIOD + 4.8e-9
    return start, start + cycles * REF_PERIOD


def us(time):
    return "never" if time is None else f"{time * 1e6:.3f} us"


def check_lock(case, trace, lock, start, label):
    """Flags and codes at a lock: loop released, trim respected, vtune near the preset."""
    after = lock + 20e-9
    case.check(trace.level("amp_ok", after), f"{label}: amp_ok low at lock")
    tail = trace.code("tail", 3, after)
    case.check(not trace.level("amp_high", lock - 20e-9) or tail == 7,
               f"{label}: amp_high set at lock with tail code {tail}")
    for name in ("hold", "preset", "pfd_rst", "div_rst", "cal_fail", "pd"):
        case.check(not trace.level(name, after), f"{label}: {name} high at lock")
    vtune = trace.analog(FILTER_STATE, after)
    case.check(abs(vtune - PRESET) <= PRESET_SPAN,
               f"{label}: vtune {vtune:.3f} V at lock, more than {PRESET_SPAN} V from the preset")
    opened = trace.first("gate_en", True, start)
    case.check(opened is not None and lock - 1e-9 <= opened <= lock + 100e-9,
               f"{label}: gate_en opened at {us(opened)}, lock at {us(lock)}")
    case.check(trace.level("arm", after), f"{label}: arm low at lock")


def held_tuning(case, trace, start, stop, label):
    """Largest move of the filter's state (the C1 node) while the reference is lost.

    vtune itself carries the pump's charge on C2 for the 1.5 ns before the fast hold acts,
    a spike of about 0.2 V that relaxes into C1 through R within tens of nanoseconds.
    """
    before = trace.analog(FILTER_STATE, start - 10e-9)
    worst = max(abs(trace.analog(FILTER_STATE, time) - before) for time in np.linspace(start, stop, 200))
    case.check(worst < HELD_TUNING, f"{label}: the filter's state moved {worst * 1e3:.1f} mV while the reference was lost")
    return worst


def start_cases(trace, params):
    """Normal start, bypass, two losses, power-down and wake-up with amp_high after the decision."""
    reset = params["reset_release"]
    cases = {name: Case(name) for name in
             ("normal_start", "bypass", "loss_in_lock", "second_loss", "power_down", "amp_high_after_decision")}
    figures = {}

    # normal start
    case = cases["normal_start"]
    lock = trace.first("lock", True, reset)
    figures["lock_us"] = np.nan if lock is None else (lock - reset) * 1e6
    normal = {}
    if case.check(lock is not None and lock - reset <= LOCK_BUDGET,
                  f"lock at {us(lock)} after reset release, budget {LOCK_BUDGET * 1e6:.0f} us"):
        print(f"normal start: lock {(lock - reset) * 1e6:.2f} us after reset release, band "
              f"{trace.code('band', 4, lock + 20e-9)}, tail {trace.code('tail', 3, lock + 20e-9)}, "
              f"vtune {trace.analog(FILTER_STATE, lock + 20e-9):.3f} V", flush=True)
        check_lock(case, trace, lock, reset, "start")
        case.check(trace.always("cal_fail", False, reset, lock), "cal_fail raised during the start")
        close = trace.first("div_rst", False, reset, lock)
        case.check(close is not None, "div_rst never released before lock")
        normal = {"band": trace.code("band", 4, lock + 20e-9), "tail": trace.code("tail", 3, lock + 20e-9),
                  "lock": lock - reset}
    else:
        for item in cases.values():
            item.check(False, "needs the normal start to lock")
        return cases, figures

    # bypass and back
    case = cases["bypass"]
    on, off = params["bypass_on"], params["bypass_off"]
    rise = trace.first("bypass", True, on - 50e-9)
    fall = trace.first("bypass", False, on)
    case.check(rise is not None and rise - on < 4 * LCLK_PERIOD, f"bypass set at {us(rise)}, written at {us(on)}")
    case.check(fall is not None and 0 < fall - off < 4 * LCLK_PERIOD, f"bypass cleared at {us(fall)}, written at {us(off)}")
    case.check(trace.always("lock", True, on - 100e-9, off + 200e-9), "lock dropped in bypass")
    case.check(trace.always("gate_en", True, on - 100e-9, off + 200e-9), "gate_en dropped in bypass")

    # reference lost for 1 us in lock
    case = cases["loss_in_lock"]
    start, back = loss_times(params["loss1_cycle"], params["loss_cycles"])
    case.check(trace.level("lock", start - 10e-9), "not locked when the reference stopped")
    band, tail = trace.code("band", 4, start - 10e-9), trace.code("tail", 3, start - 10e-9)
    hold = trace.first("hold", True, start)
    drop = trace.first("lock", False, start)
    case.check(hold is not None and hold - start < 100e-9, f"hold raised {us(hold)} after a loss at {us(start)}")
    case.check(drop is not None and hold is not None and drop >= hold, "lock cleared before the hold")
    case.check(trace.level("lol", start + 200e-9), "lol not set during the loss")
    case.check(trace.always("arm", True, start, back), "arm dropped during the loss")
    case.check(trace.always("gate_en", True, start, back), "gate_en dropped during the loss")
    toggles = len(trace.edges("cclk", True, start + 200e-9, back))
    case.check(toggles > 0.9 * (back - start - 200e-9) / LCLK_PERIOD, f"cclk stopped during the loss ({toggles} edges)")
    figures["loss_vtune_mv"] = held_tuning(case, trace, start, back, "first loss") * 1e3
    # the relock itself is judged after the second loss, which comes before the lock count ends
    release = trace.first("hold", False, back)
    realigned = trace.first("div_rst", False, back)
    case.check(release is not None and realigned is not None and realigned <= release < back + 200e-9,
               f"hold released at {us(release)}, div_rst released at {us(realigned)}, reference back at {us(back)}")
    case.check(trace.code("band", 4, back + 500e-9) == band and trace.code("tail", 3, back + 500e-9) == tail,
               "codes changed across the first loss")
    case.check(trace.level("lol", back + 500e-9), "lol not kept after the reference returned")

    # second loss 1 us after the reference returned, during the relock
    case = cases["second_loss"]
    start2, back2 = loss_times(params["loss2_cycle"], params["loss_cycles"])
    case.check(abs(start2 - back - 1e-6) < 10e-9, "second loss not 1 us after the return")
    case.check(trace.level("arm", start2 - 10e-9), "arm low when the second loss began")
    hold2 = trace.first("hold", True, start2 - 20e-9)
    case.check(hold2 is not None and hold2 - start2 < 100e-9, f"hold raised at {us(hold2)} after a loss at {us(start2)}")
    figures["second_loss_vtune_mv"] = held_tuning(case, trace, start2, back2, "second loss") * 1e3
    relock2 = trace.first("lock", True, back2)
    figures["relock_flag_us"] = np.nan if relock2 is None else (relock2 - back2) * 1e6
    case.check(relock2 is not None and relock2 - back2 <= RELOCK_BUDGET, f"relock at {us(relock2)}, reference back at {us(back2)}")
    if relock2 is not None:
        case.check(trace.code("band", 4, relock2 + 20e-9) == band and trace.code("tail", 3, relock2 + 20e-9) == tail,
                   "codes changed across the losses")
    case.check(trace.always("gate_en", True, start, back2 + 500e-9), "gate_en dropped across the losses")

    # power-down and wake-up
    case = cases["power_down"]
    down, wake = params["pd_on"], params["pd_off"]
    closed = trace.first("gate_en", False, down - 50e-9)
    powered = trace.first("pd", True, down - 50e-9)
    case.check(closed is not None and closed - down < 4 * LCLK_PERIOD, f"gate_en cleared at {us(closed)}")
    if closed is not None and powered is not None:
        case.check(powered - closed >= 4 * LCLK_PERIOD - 2e-9,
                   f"pd {(powered - closed) * 1e9:.1f} ns after gate_en fell, at least four lclk cycles needed")
    else:
        case.check(False, "power-down not entered")
    middle = (down + wake) / 2
    case.check(trace.code("tail", 3, middle) == 0, "tail code not 0 in power-down")
    for name in ("hold", "div_rst", "pfd_rst"):
        case.check(trace.level(name, middle), f"{name} low in power-down")
    for name in ("lock", "arm", "gate_en", "bypass"):
        case.check(not trace.level(name, middle), f"{name} high in power-down")
    case.check(len(trace.edges("cclk", True, middle, wake)) == 0, "oscillator still running in power-down")
    relock = trace.first("lock", True, wake)
    figures["wake_lock_us"] = np.nan if relock is None else (relock - wake) * 1e6
    case.check(relock is not None and relock - wake <= LOCK_BUDGET, f"lock at {us(relock)} after wake-up at {us(wake)}")
    if relock is not None:
        check_lock(case, trace, relock, wake, "wake-up")
        case.check(trace.always("gate_en", False, wake, relock - 1e-9), "gate_en opened before lock on wake-up")

    # amp_high forced after the final band decision of the wake-up calibration
    case = cases["amp_high_after_decision"]
    forced = trace.first("amp_force", True, wake)
    close = trace.first("div_rst", True, wake + 1e-6)
    case.check(forced is not None and close is not None and forced < close,
               f"amp_high forced at {us(forced)}, loop closed at {us(close)}")
    if relock is not None and forced is not None:
        # the force begins with the step after the decision, which the decision's band change enters
        before, after = trace.code("tail", 3, forced + 20e-9), trace.code("tail", 3, relock + 20e-9)
        case.check(after == before - 1, f"tail code {before} before amp_high and {after} at lock, one step back expected")
        case.check(trace.code("band", 4, relock + 20e-9) == trace.code("band", 4, forced + 20e-9),
                   "band changed after the final decision")
        extra = (relock - wake) - normal["lock"]
        figures["amp_high_extra_us"] = extra * 1e6
        case.check(extra < 1e-6, f"lock {extra * 1e6:.2f} us later than the normal start, a recount is suspected")
    return cases, figures


def fail_cases(trace, params):
    reset = params["reset_release"]
    case = Case("calibration_failure")
    failed = trace.first("cal_fail", True, reset)
    case.check(failed is not None and failed - reset <= RAMP_BUDGET,
               f"cal_fail at {us(failed)}, budget {RAMP_BUDGET * 1e6:.1f} us after reset release")
    case.check(trace.always("amp_ok", False, reset, trace.time[-1]), "amp_ok seen with the tail DAC open")
    for name in ("lock", "gate_en", "arm"):
        case.check(trace.always(name, False, reset, trace.time[-1]), f"{name} raised")
    if failed is not None:
        case.check(trace.code("tail", 3, failed + 50e-9) == 0, "tail code not 0 after calibration failure")
        case.check(trace.level("hold", failed + 50e-9), "pump not held after calibration failure")
    written = params["bypass_on"]
    bypass = trace.first("bypass", True, written - 50e-9)
    case.check(bypass is not None and bypass - written < 4 * LCLK_PERIOD, "bypass not set after calibration failure")
    return {case.name: case}


def early_loss_cases(trace, params, normal_band):
    case = Case("loss_before_lock")
    start, back = loss_times(params["loss1_cycle"], params["loss_cycles"])
    case.check(not trace.level("lock", start) and not trace.level("arm", start), "locked already when the reference stopped")
    case.check(trace.level("hold", start) and trace.level("preset", start), "pump not held during the search")
    held_tuning(case, trace, start, back, "loss before lock")
    before, after = trace.code("tail", 3, start - 10e-9), trace.code("tail", 3, back + 200e-9)
    case.check(before > 0 and after == 0,
               f"calibration not restarted on the return (tail code {before} before the loss, {after} after)")
    lock = trace.first("lock", True, back)
    case.check(lock is not None and lock - back <= LOCK_BUDGET, f"lock at {us(lock)}, reference back at {us(back)}")
    if lock is not None:
        check_lock(case, trace, lock, back, "after the restart")
        band = trace.code("band", 4, lock + 20e-9)
        case.check(normal_band is None or band == normal_band, f"band {band} after the restart, {normal_band} in the normal start")
    return {case.name: case}


def no_lock_cases(trace, params):
    """A leaking filter that no band locks: a timeout, then a recount that closes the loop one band over."""
    reset = params["reset_release"]
    case = Case("band_cannot_lock")
    end = trace.time[-1]
    for name in ("lock", "gate_en", "arm", "cal_fail"):
        case.check(trace.always(name, False, reset, end), f"{name} raised")
    closes = trace.edges("div_rst", False, reset + 1e-6)
    if not case.check(len(closes) >= 2, f"{len(closes)} loop closes, a close and a reclose after the recount expected"):
        return {case.name: case}
    first, second = closes[0], closes[1]
    print(f"band that cannot lock: loop closed at {us(first)} and again at {us(second)}", flush=True)
    expected = TIMEOUT + RECOUNT
    case.check(abs((second - first) - expected) < 1e-6,
               f"second close {(second - first) * 1e6:.2f} us after the first, {expected * 1e6:.2f} us expected")
    step = trace.code("band", 4, second + 20e-9) - trace.code("band", 4, first + 20e-9)
    case.check(abs(step) == 1, f"band stepped by {step} at the recount")
    case.check(trace.level("preset", second - 30e-9), "vtune not preset again before the second close")
    case.check(not trace.level("hold", second + 50e-9), "pump not released after the second close")
    return {case.name: case}


def build(folder):
    sources = sorted(LOGIC.glob("fujclk_*.sv"))
    if not sources:
        raise BenchError("no logic sources in logic/")
    run(["iverilog", "-g2012", "-s", "fujclk_ctrl_cosim", "-o", "fujclk_ctrl.vvp", *map(str, sources)],
        folder, "iverilog_image.log")
    for source in OSDI_SOURCES:
        run(["openvaf", str(source), "-o", source.stem + ".osdi"], folder, f"openvaf_{source.stem}.log")
    return [source for source in sources if source.name != "fujclk_ctrl_cosim.sv"]


def reset_test(folder, design):
    run(["iverilog", "-g2012", "-s", "tb_reset", "-o", "tb_reset.vvp", str(LOGIC / "tb_reset.sv"), *map(str, design)],
        folder, "iverilog_reset.log")
    return int(figure(run(["vvp", "-n", "tb_reset.vvp"], folder, "reset.log"), "unknown_outputs"))


def synthesis(folder, design):
    script = (f"read_slang {' '.join(map(str, design))} --top fujclk_ctrl; "
              "synth -top fujclk_ctrl -flatten; tee -o synth_stat.txt stat")
    run(["yosys", "-q", "-p", script], folder, "yosys.log")
    return synthesis_counts((folder / "synth_stat.txt").read_text())


def simulate(folder, deck, header, netlist):
    includes = [f".include {header}"]
    if netlist.stat().st_size:
        includes.append(f".include {netlist}")
    includes += [f".include {path}" for path in [*MODEL_FILES, PARAMS, HARNESS]]
    (folder / "logic_includes.spice").write_text("\n".join(includes) + "\n")
    shutil.copy(ROOT / "benches" / f"{deck}.sp", folder / f"{deck}.sp")
    before = cpu_seconds()
    output = run(["ngspice", "-b", f"{deck}.sp"], folder, f"{deck}.log")
    if re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice reported an error in {deck}, see {deck}.log")
    print(f"{deck}: {cpu_seconds() - before:.0f} s of CPU", flush=True)


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as exc:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from exc
    needed = [header, netlist, PARAMS, HARNESS, LOGIC / "tb_reset.sv", *MODEL_FILES, *OSDI_SOURCES,
              *(ROOT / "benches" / f"{deck}.sp" for deck in DECKS)]
    absent = [str(path) for path in needed if not path.exists()]
    if absent:
        raise BenchError("missing: " + ", ".join(absent))
    folder.mkdir(parents=True, exist_ok=True)

    # one thread a run, as signoff's own .spiceinit sets; OpenMP threads that spin cost more than they give
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\n")

    # build the logic image and the model
    print("building the Icarus image and the OSDI files", flush=True)
    design = build(folder)

    # reset test and synthesis
    unknown = reset_test(folder, design)
    print(f"reset test: {unknown} unknown outputs", flush=True)
    cells, latches = synthesis(folder, design)
    print(f"synthesis: {cells} cells, {latches} latches", flush=True)

    # cases around the model
    params = {deck: deck_params(ROOT / "benches" / f"{deck}.sp") for deck in DECKS}
    for deck in DECKS:
        print(f"running {deck}", flush=True)
        simulate(folder, deck, header, netlist)
    traces = {deck: Trace(folder / f"{deck}.txt", vdd) for deck in DECKS}
    cases, figures = start_cases(traces["logic_start"], params["logic_start"])
    start = traces["logic_start"]
    lock = start.first("lock", True, params["logic_start"]["reset_release"])
    normal_band = None if lock is None else start.code("band", 4, lock + 20e-9)
    cases |= fail_cases(traces["logic_fail"], params["logic_fail"])
    cases |= early_loss_cases(traces["logic_early_loss"], params["logic_early_loss"], normal_band)
    cases |= no_lock_cases(traces["logic_no_lock"], params["logic_no_lock"])

    for case in cases.values():
        case.report()
    failures = sum(len(case.failures) for case in cases.values()) + (latches > 0) + (unknown > 0)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"unknown_outputs = {unknown}")
    print(f"latches = {latches}")
    print(f"cells = {cells}")
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
