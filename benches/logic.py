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
# The cheaper decks run first, and a deck with a failed case stops the bench (see main).
DECKS = {
    "logic_fail": ("calibration_failure", "power_down_from_bypass"),
    "logic_no_lock": ("band_cannot_lock", "failure_after_close"),
    "logic_start": ("normal_start", "bypass", "loss_in_lock", "loss_after_relock_close", "power_down",
                    "loss_before_lock", "amp_high_after_decision", "loss_after_first_close", "recalibration"),
}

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
GATE_OFF = 4 * LCLK_PERIOD
COUNT_STEP = 1 / (400 * LCLK_PERIOD)
LOCK_LATCH = 100e-9
CLOSE_LATCH = 200e-9
FIRST_CLOSE_OFFSET = 10e-9
RELOCK_CLOSE_OFFSET = 36e-9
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


def loss_times(cycle, cycles, phase=4.8e-9):
    start = 1e-9 + cycle * REF_PERIOD + phase
    return start, start + cycles * REF_PERIOD


def deck_losses(params):
    """Start and return of each reference loss of a case deck, in the order of the harness."""
    return [loss_times(params[f"loss{index}_cycle"], params["loss_cycles"], params["loss_phase"])
            for index in range(1, 5)]


def us(time):
    return "never" if time is None else f"{time * 1e6:.3f} us"


def ns(time):
    return "never" if time is None else f"{time * 1e9:.1f} ns"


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


def filter_move(trace, start, stop):
    """Largest move of the filter's state (the C1 node) from 10 ns before start until stop."""
    before = trace.analog(FILTER_STATE, start - 10e-9)
    return max(abs(trace.analog(FILTER_STATE, time) - before) for time in np.linspace(start, stop, 200))


def held_tuning(case, trace, start, stop, label):
    """Largest move of the filter's state while the reference is lost.

    vtune itself carries the pump's charge on C2 for the 1.5 ns before the fast hold acts,
    a spike of about 0.2 V that relaxes into C1 through R within tens of nanoseconds.
    """
    worst = filter_move(trace, start, stop)
    case.check(worst < HELD_TUNING, f"{label}: the filter's state moved {worst * 1e3:.1f} mV while the reference was lost")
    return worst


def loss_after_close(case, trace, close, start, back, offset, label):
    """A loss just after a loop close: hold latched, lock low, lol set, then a relock from the held codes.

    Returns the relock time, or None.
    """
    case.check(close is not None and abs(start - close - offset) < 3e-9,
               f"{label}: reference stopped {ns(None if close is None else start - close)} after the close, "
               f"{offset * 1e9:.0f} ns intended")
    case.check(not trace.level("hold", start - 1e-9), f"{label}: pump still held when the reference stopped")
    case.check(not trace.level("lol", start - 1e-9), f"{label}: lol already set when the reference stopped")
    band, tail = trace.code("band", 4, start - 1e-9), trace.code("tail", 3, start - 1e-9)
    hold = trace.first("hold", True, start)
    case.check(hold is not None and hold - start < CLOSE_LATCH,
               f"{label}: hold latched {ns(None if hold is None else hold - start)} after the loss, "
               f"at most {CLOSE_LATCH * 1e9:.0f} ns")
    if hold is not None:
        case.check(trace.always("hold", True, hold + 2e-9, back), f"{label}: hold not kept until the reference returned")
        held = filter_move(trace, hold + 20e-9, back)
        case.check(held < HELD_TUNING, f"{label}: the filter's state moved {held * 1e3:.1f} mV after the hold latched")
    case.check(trace.always("lock", False, start, back), f"{label}: lock high during the loss")
    case.check(trace.level("lol", start + CLOSE_LATCH + 20e-9), f"{label}: lol not set during the loss")
    release = trace.first("hold", False, back)
    realigned = trace.first("div_rst", False, back)
    case.check(release is not None and realigned is not None and realigned <= release < back + 200e-9,
               f"{label}: hold released at {us(release)}, div_rst released at {us(realigned)}, "
               f"reference back at {us(back)}")
    case.check(trace.always("preset", False, back, back + 500e-9), f"{label}: vtune preset after the return")
    relock = trace.first("lock", True, back)
    case.check(relock is not None and relock - back <= RELOCK_BUDGET,
               f"{label}: relock at {us(relock)}, reference back at {us(back)}")
    if relock is not None:
        case.check(trace.code("band", 4, relock + 20e-9) == band and trace.code("tail", 3, relock + 20e-9) == tail,
                   f"{label}: codes changed across the loss")
    return relock


def gate_off(case, trace, written, label):
    """The lane gates close within four lclk cycles of a write, and the tail code reaches 0 no sooner
    than four lclk cycles after them."""
    closed = trace.first("gate_en", False, written - 50e-9)
    case.check(closed is not None and closed - written < 4 * LCLK_PERIOD,
               f"{label}: gate_en cleared at {us(closed)}, written at {us(written)}")
    stopped = next((time for time in trace.time[(trace.time >= written) & (trace.time <= written + 1e-6)]
                    if trace.code("tail", 3, time) == 0), None)
    if case.check(closed is not None and stopped is not None, f"{label}: gate_en or the tail code did not fall"):
        case.check(stopped - closed >= GATE_OFF - 2e-9,
                   f"{label}: tail code 0 {(stopped - closed) * 1e9:.1f} ns after gate_en fell, "
                   f"at least {GATE_OFF * 1e9:.1f} ns needed")
        return stopped - closed
    return None


def band_rates(trace, start, stop):
    """cclk rate on each band code held for at least 0.6 us between start and stop, from its last such
    stay, measured between the first and last cclk rise of its last 5 us."""
    window = (trace.time >= start) & (trace.time <= stop)
    times = trace.time[window]
    codes = sum(trace.digital(f"band{bit}")[window].astype(int) << bit for bit in range(4))
    changes = np.flatnonzero(np.diff(codes)) + 1
    bounds = np.concatenate([[0], changes, [len(times) - 1]])
    rates = {}
    for begin, end in zip(bounds[:-1], bounds[1:]):
        first, last = times[begin], times[end]
        if last - first < 0.6e-6:
            continue
        rises = trace.edges("cclk", True, max(first + 150e-9, last - 5e-6), last)
        if len(rises) >= 3:
            rates[int(codes[begin])] = (len(rises) - 1) / (rises[-1] - rises[0])
    return rates


def band_choice(case, trace, start, close, label):
    """The band at a loop close must be within half a band step and one count of the target.

    A band that was not counted itself, which the search reaches by stepping on from two counts on the
    same side of the target, is judged by the line through the two counted bands nearest to it.
    """
    rates = band_rates(trace, start, close)
    final = trace.code("band", 4, close - 3e-9)
    target = 1 / LCLK_PERIOD
    pairs = sorted((min(abs(band - final), abs(band + 1 - final)), band) for band in rates if band + 1 in rates)
    if not case.check(pairs, f"{label}: no two neighbouring bands counted near band {final} ({sorted(rates)})"):
        return
    low = pairs[0][1]
    slope = rates[low + 1] - rates[low]
    rate = rates[final] if final in rates else rates[low] + slope * (final - low)
    step, error = abs(slope), rate - target
    print(f"{label}: band {final} {'counted' if final in rates else 'estimated'} {error / 1e6:+.3f} MHz from the "
          f"target, band step {step / 1e6:.3f} MHz (cclk)", flush=True)
    case.check(abs(error) <= 0.5 * step + COUNT_STEP,
               f"{label}: band {final} is {error / 1e6:+.3f} MHz from the target at cclk, more than half "
               f"the {step / 1e6:.3f} MHz step and one count")


def main_cases(trace, params):
    """The start deck's cases, in the order they run."""
    reset = params["reset_release"]
    cases = {name: Case(name) for name in DECKS["logic_start"]}
    figures = {}
    (start1, back1), (start2, back2), (start3, back3), (start4, back4) = deck_losses(params)

    # normal start
    case = cases["normal_start"]
    lock = trace.first("lock", True, reset)
    figures["lock_us"] = np.nan if lock is None else (lock - reset) * 1e6
    if not case.check(lock is not None and lock - reset <= LOCK_BUDGET,
                      f"lock at {us(lock)} after reset release, budget {LOCK_BUDGET * 1e6:.0f} us"):
        for item in cases.values():
            item.check(False, "needs the normal start to lock")
        return cases, figures
    normal = {"band": trace.code("band", 4, lock + 20e-9), "tail": trace.code("tail", 3, lock + 20e-9)}
    print(f"normal start: lock {(lock - reset) * 1e6:.2f} us after reset release, band {normal['band']}, "
          f"tail {normal['tail']}, vtune {trace.analog(FILTER_STATE, lock + 20e-9):.3f} V", flush=True)
    check_lock(case, trace, lock, reset, "start")
    case.check(trace.always("cal_fail", False, reset, lock), "cal_fail raised during the start")
    close = trace.first("pfd_rst", False, reset, lock)
    normal["close"] = None if close is None else close - reset
    if case.check(close is not None, "the detector never left reset before lock"):
        band_choice(case, trace, reset, close, "normal start")
        case.check(trace.always("div_rst", True, close - 3 * LCLK_PERIOD, close - 3e-9),
                   "div_rst not held through the loop close")
        case.check(trace.first("div_rst", False, close - 3e-9, close + 3e-9) is not None,
                   "div_rst not released with pfd_rst at the loop close")
        case.check(trace.always("hold", True, close - 3 * LCLK_PERIOD, close + 2e-9)
                   and trace.always("preset", True, close - 3 * LCLK_PERIOD, close + 2e-9),
                   "pump not held and preset until the loop close")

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
    case.check(trace.level("lock", start1 - 10e-9), "not locked when the reference stopped")
    case.check(not trace.level("lol", start1 - 10e-9), "lol set before the loss")
    band, tail = trace.code("band", 4, start1 - 10e-9), trace.code("tail", 3, start1 - 10e-9)
    hold = trace.first("hold", True, start1)
    drop = trace.first("lock", False, start1)
    case.check(hold is not None and hold - start1 < LOCK_LATCH, f"hold raised at {us(hold)} after a loss at {us(start1)}")
    case.check(drop is not None and hold is not None and drop >= hold, "lock cleared before the hold")
    case.check(trace.level("lol", start1 + 200e-9), "lol not set during the loss")
    case.check(trace.always("arm", True, start1, back1), "arm dropped during the loss")
    case.check(trace.always("gate_en", True, start1, back1), "gate_en dropped during the loss")
    toggles = len(trace.edges("cclk", True, start1 + 200e-9, back1))
    case.check(toggles > 0.9 * (back1 - start1 - 200e-9) / LCLK_PERIOD, f"cclk stopped during the loss ({toggles} edges)")
    figures["loss_vtune_mv"] = held_tuning(case, trace, start1, back1, "first loss") * 1e3
    release = trace.first("hold", False, back1)
    realigned = trace.first("div_rst", False, back1)
    case.check(release is not None and realigned is not None and realigned <= release < back1 + 200e-9,
               f"hold released at {us(release)}, div_rst released at {us(realigned)}, reference back at {us(back1)}")
    case.check(trace.code("band", 4, back1 + 100e-9) == band and trace.code("tail", 3, back1 + 100e-9) == tail,
               "codes changed across the first loss")

    # second loss 36 ns after the relock's close, with the fast hold armed
    case = cases["loss_after_relock_close"]
    relock_close = trace.first("pfd_rst", False, back1)
    case.check(trace.level("arm", start2 - 10e-9), "arm low when the second loss began")
    figures["second_loss_vtune_mv"] = held_tuning(case, trace, start2, back2, "second loss") * 1e3
    relock = loss_after_close(case, trace, relock_close, start2, back2, RELOCK_CLOSE_OFFSET, "second loss")
    figures["relock_flag_us"] = np.nan if relock is None else (relock - back2) * 1e6
    case.check(trace.always("gate_en", True, start1, back2 + 500e-9), "gate_en dropped across the losses")
    if relock is not None:
        case.check(trace.code("band", 4, relock + 20e-9) == band and trace.code("tail", 3, relock + 20e-9) == tail,
                   "codes changed across the two losses")

    # power-down from lock and wake-up
    case = cases["power_down"]
    down, wake = params["pd_on"], params["pd_off"]
    case.check(trace.level("lock", down - 10e-9), "not locked when power-down was written")
    gate_off(case, trace, down, "power-down")
    powered = trace.first("pd", True, down - 50e-9)
    closed = trace.first("gate_en", False, down - 50e-9)
    case.check(powered is not None and closed is not None and powered - closed >= GATE_OFF - 2e-9,
               f"pd set at {us(powered)}, gate_en cleared at {us(closed)}, at least four lclk cycles apart")
    middle = (down + wake) / 2
    case.check(trace.code("tail", 3, middle) == 0, "tail code not 0 in power-down")
    for name in ("hold", "div_rst", "pfd_rst", "pd"):
        case.check(trace.level(name, middle), f"{name} low in power-down")
    for name in ("lock", "arm", "gate_en", "bypass"):
        case.check(not trace.level(name, middle), f"{name} high in power-down")
    case.check(len(trace.edges("cclk", True, middle, wake)) == 0, "oscillator still running in power-down")
    later = trace.first("lock", True, wake)
    case.check(trace.code("tail", 3, wake + 1e-6) > 0 and not trace.level("pd", wake + 1e-6),
               "calibration not started on wake-up")
    case.check(later is not None and trace.always("gate_en", False, wake, later - 1e-9),
               f"gate_en opened before the next lock after wake-up (lock at {us(later)})")

    # reference loss in the first coarse window of the wake-up calibration
    case = cases["loss_before_lock"]
    case.check(not trace.level("lock", start3) and not trace.level("arm", start3), "locked already when the reference stopped")
    case.check(trace.level("hold", start3) and trace.level("preset", start3), "pump not held during the search")
    case.check(trace.level("pfd_rst", start3) and trace.code("tail", 3, start3) > 0,
               "the calibration was not searching when the reference stopped")
    held_tuning(case, trace, start3, back3, "loss before lock")
    case.check(trace.always("lol", False, start3 - 10e-9, back3 + 500e-9), "lol set by a loss before lock")
    before, after = trace.code("tail", 3, start3 - 10e-9), trace.code("tail", 3, back3 + 200e-9)
    case.check(before > 0 and after == 0,
               f"calibration not restarted on the return (tail code {before} before the loss, {after} after)")
    close2 = trace.first("pfd_rst", False, back3)
    if case.check(close2 is not None, "loop never closed after the restart"):
        band2 = trace.code("band", 4, close2 + 20e-9)
        case.check(band2 == normal["band"], f"band {band2} after the restart, {normal['band']} in the normal start")

    # amp_high forced after the final band decision of the restarted calibration
    case = cases["amp_high_after_decision"]
    forced = trace.first("amp_force", True, back3)
    case.check(forced is not None and close2 is not None and forced < close2,
               f"amp_high forced at {us(forced)}, loop closed at {us(close2)}")
    if forced is not None and close2 is not None:
        # the force begins with the step after the decision, which the decision's band change enters
        before, after = trace.code("tail", 3, forced + 20e-9), trace.code("tail", 3, close2 + 20e-9)
        case.check(after == before - 1, f"tail code {before} before amp_high and {after} at the close, one step back expected")
        case.check(trace.code("band", 4, close2 + 20e-9) == trace.code("band", 4, forced + 20e-9),
                   "band changed after the final decision")
        if normal["close"] is not None:
            extra = (close2 - back3) - normal["close"]
            figures["amp_high_extra_us"] = extra * 1e6
            case.check(abs(extra) < 1e-6,
                       f"loop closed {extra * 1e6:.2f} us later than in the normal start, a recount is suspected")

    # reference loss 10 ns after the first close of the restarted calibration
    case = cases["loss_after_first_close"]
    case.check(not trace.level("arm", start4 - 1e-9), "arm high, the loop had locked before")
    # the pump is not armed before the first lock, so the filter moves until the watchdog holds it
    figures["close_loss_vtune_mv"] = filter_move(trace, start4, back4) * 1e3
    relock3 = loss_after_close(case, trace, close2, start4, back4, FIRST_CLOSE_OFFSET, "loss after the first close")
    figures["close_relock_us"] = np.nan if relock3 is None else (relock3 - back4) * 1e6
    if relock3 is not None:
        check_lock(case, trace, relock3, back4, "relock")

    # recalibration from lock
    case = cases["recalibration"]
    recal = params["recal_at"]
    case.check(trace.level("lock", recal - 10e-9) and trace.level("gate_en", recal - 10e-9),
               "not locked with the gates open when recalibration was written")
    gap = gate_off(case, trace, recal, "recalibration")
    figures["recal_gate_off_ns"] = np.nan if gap is None else gap * 1e9
    case.check(trace.level("preset", recal + 200e-9) and trace.level("hold", recal + 200e-9)
               and not trace.level("lock", recal + 200e-9), "calibration not restarted by the command")
    return cases, figures


def no_lock_cases(trace, since):
    """With the leak no band locks: a timeout, a recount with the loop closed, a close one band over
    toward the target, and a second timeout that fails the calibration."""
    cases = {name: Case(name) for name in ("band_cannot_lock", "failure_after_close")}
    case = cases["band_cannot_lock"]
    end = trace.time[-1]
    for name in ("lock", "gate_en", "arm"):
        case.check(trace.always(name, False, since + 100e-9, end), f"{name} raised with the leak")
    closes = trace.edges("pfd_rst", False, since)
    if not case.check(len(closes) >= 2, f"{len(closes)} loop closes, a close and a reclose after the recount expected"):
        cases["failure_after_close"].check(False, "needs the reclose")
        return cases
    first, second = closes[0], closes[1]
    print(f"band that cannot lock: loop closed at {us(first)} and again at {us(second)}", flush=True)
    band_choice(case, trace, since, first, "band that cannot lock")
    expected = TIMEOUT + RECOUNT
    case.check(abs((second - first) - expected) < 1e-6,
               f"second close {(second - first) * 1e6:.2f} us after the first, {expected * 1e6:.2f} us expected")
    recount = (first + TIMEOUT + 100e-9, second - 200e-9)
    case.check(recount[1] > recount[0] and trace.always("hold", False, *recount)
               and not trace.level("pfd_rst", recount[0]), "loop not closed during the recount")
    rate = len(trace.edges("cclk", True, *recount)) / max(recount[1] - recount[0], 1e-9)
    toward = -1 if rate < 1 / LCLK_PERIOD else 1
    step = trace.code("band", 4, second + 20e-9) - trace.code("band", 4, first + 20e-9)
    print(f"band that cannot lock: cclk at {rate / 1e6:.2f} MHz during the recount, band stepped by {step}", flush=True)
    case.check(step == toward, f"band stepped by {step} at the recount, {toward} is toward the target "
                               f"(cclk at {rate / 1e6:.2f} MHz)")
    case.check(trace.level("preset", second - 30e-9), "vtune not preset again before the second close")
    case.check(not trace.level("hold", second + 50e-9), "pump not released after the second close")

    # the second timeout fails the calibration
    case = cases["failure_after_close"]
    failed = trace.first("cal_fail", True, since)
    case.check(failed is not None and abs(failed - second - TIMEOUT) < 0.5e-6,
               f"cal_fail at {us(failed)}, {us(second + TIMEOUT)} expected")
    if failed is not None:
        case.check(not trace.level("preset", failed - 20e-9), "vtune preset already before the failure")
        case.check(trace.code("tail", 3, failed + 50e-9) == 0, "tail code not 0 after calibration failure")
        for name in ("hold", "preset", "pfd_rst"):
            case.check(trace.level(name, failed + 50e-9), f"{name} low after calibration failure")
        case.check(not trace.level("lock", failed + 50e-9), "lock high after calibration failure")
    return cases


def fail_cases(trace, params):
    """No tail code starts the oscillator, then bypass, and a power-down written in bypass."""
    reset = params["reset_release"]
    case = Case("calibration_failure")
    end = trace.time[-1]
    failed = trace.first("cal_fail", True, reset)
    case.check(failed is not None and failed - reset <= RAMP_BUDGET,
               f"cal_fail at {us(failed)}, budget {RAMP_BUDGET * 1e6:.1f} us after reset release")
    case.check(trace.always("amp_ok", False, reset, end), "amp_ok seen with the tail DAC open")
    for name in ("lock", "gate_en", "arm"):
        case.check(trace.always(name, False, reset, end), f"{name} raised")
    if failed is not None:
        case.check(trace.code("tail", 3, failed + 50e-9) == 0, "tail code not 0 after calibration failure")
        case.check(trace.level("hold", failed + 50e-9), "pump not held after calibration failure")
    written = params["bypass_on"]
    bypass = trace.first("bypass", True, written - 50e-9)
    case.check(bypass is not None and bypass - written < 4 * LCLK_PERIOD, "bypass not set after calibration failure")

    # power-down written while in bypass, as mode 11
    down = Case("power_down_from_bypass")
    start, wake = params["pd_on"], params["pd_off"]
    down.check(params["bypass_on"] < start < params["bypass_off"], "power-down not written in bypass")
    down.check(trace.level("bypass", start - 10e-9), "bypass low when power-down was written")
    down.check(trace.always("bypass", False, start + 3 * LCLK_PERIOD, wake + 200e-9),
               "bypass high in power-down")
    powered = trace.first("pd", True, start - 50e-9)
    down.check(powered is not None and powered - start < 8 * LCLK_PERIOD, f"pd set at {us(powered)}, written at {us(start)}")
    down.check(trace.level("pd", (start + wake) / 2) and trace.code("tail", 3, (start + wake) / 2) == 0,
               "not powered down")
    return {case.name: case, down.name: down}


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
    log = run(["vvp", "-n", "tb_reset.vvp"], folder, "reset.log")
    return int(figure(log, "unknown_outputs")), int(figure(log, "wrong_outputs"))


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
    unknown, wrong = reset_test(folder, design)
    print(f"reset test: {unknown} unknown outputs, {wrong} outputs with a wrong value", flush=True)
    cells, latches = synthesis(folder, design)
    print(f"synthesis: {cells} cells, {latches} latches", flush=True)

    # cases around the model, deck by deck
    cases, figures = {}, {}
    for deck, names in DECKS.items():
        if any(case.failures for case in cases.values()):
            # A failing bench stops here to spare CI's CPU, mostly in the planted faults' runs.
            for name in names:
                cases[name] = Case(name)
                cases[name].check(False, f"not run, an earlier deck failed ({deck})")
                cases[name].report()
            continue
        params = deck_params(ROOT / "benches" / f"{deck}.sp")
        print(f"running {deck}", flush=True)
        simulate(folder, deck, header, netlist)
        trace = Trace(folder / f"{deck}.txt", vdd)
        if deck == "logic_start":
            found, figures = main_cases(trace, params)
        elif deck == "logic_no_lock":
            found = no_lock_cases(trace, params["reset_release"])
        else:
            found = fail_cases(trace, params)
        if sorted(found) != sorted(names):
            raise BenchError(f"{deck} gave cases {sorted(found)}, {sorted(names)} expected")
        for case in found.values():
            case.report()
        cases |= found

    failures = sum(len(case.failures) for case in cases.values()) + (latches > 0) + (unknown > 0) + (wrong > 0)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"unknown_outputs = {unknown}")
    print(f"wrong_outputs = {wrong}")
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
