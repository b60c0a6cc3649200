"""Model fits and figures"""

import math
import subprocess

import numpy as np
import pytest

from fujclk import bench as runner
from fujclk import measure, model
from fujclk.model import ModelError
from scripts import bench_script

VDD = 1.8


def clock(time, edges, width, vdd=VDD, edge=40e-12):
    """Pulses rising at each edge time, high for width, with linear edges."""
    wave = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
        wave = np.maximum(wave, rise - fall)
    return vdd * wave


# deck runs
class RecordingBench:
    def __init__(self, process, failure=None):
        self.process = process
        self.failure = failure
        self.calls = []

    def run_deck(self, deck, label=None, params=None, includes=(), lines=(), osdi=()):
        self.calls.append({"deck": deck, "label": label, "params": params, "lines": list(lines)})
        if self.failure:
            raise runner.BenchError(self.failure)
        return "pin_cap_f = 6.3e-13\n"


@pytest.mark.parametrize("process, level", [("ff", "{vdd}"), ("tt", "0"), ("ss", "0")])
def test_fixture_decks_power_up_from_pd_only_at_the_fast_corner(process, level):
    bench = RecordingBench(process)
    log = model.run_deck(bench, "model_cap", {"band": 6}, model.OSC_INCLUDES)
    call = bench.calls[0]
    assert (call["deck"], call["params"]) == ("model_cap.sp", {"band": 6})
    assert call["lines"] == [f".param pd_start={level}"]
    assert model.echoed(log, "pin_cap_f") == pytest.approx(0.63e-12)


def test_decks_without_the_fixture_get_no_power_up_line():
    bench = RecordingBench("ff")
    model.run_deck(bench, "model_filter", {"vtune": 0.9})
    assert bench.calls[0]["lines"] == []


def test_a_failed_run_is_a_model_error_and_a_bench_error():
    bench = RecordingBench("tt", failure="ngspice failed on model_pump.sp: exit 1")
    with pytest.raises(ModelError, match="model_pump"):
        model.run_deck(bench, "model_pump", {"vtune": 0.9})
    assert issubclass(ModelError, runner.BenchError)


# amplitude flags
ROWS = [{"swing": swing, "ok": swing > 0.2, "high": swing > 0.48, "freq": 5e9}
        for swing in (0.13, 0.26, 0.35, 0.42, 0.46, 0.50, 0.53)]


def test_flag_threshold_between_the_measured_swings():
    assert model.flag_threshold(ROWS, "ok") == pytest.approx((0.13 + 0.26) / 2)
    assert model.flag_threshold(ROWS, "high") == pytest.approx((0.46 + 0.50) / 2)
    assert model.flag_threshold(list(reversed(ROWS)), "high") == pytest.approx((0.46 + 0.50) / 2)


def test_flag_threshold_outside_the_measured_range():
    every = [dict(row, ok=True) for row in ROWS]
    assert model.flag_threshold(every, "ok") == pytest.approx(0.95 * 0.13)
    none = [dict(row, high=False) for row in ROWS]
    assert model.flag_threshold(none, "high") == pytest.approx(1.05 * 0.53)


def test_flag_threshold_refuses_a_flag_that_is_not_monotonic():
    rows = [dict(ROWS[0], ok=True), dict(ROWS[1], ok=False)]
    with pytest.raises(ModelError):
        model.flag_threshold(rows, "ok")


def test_trim_code_steps_back_from_amp_high():
    swings = {code: 0.1 * code for code in range(1, 8)}
    assert model.trim_code(swings.get, 0.15, 0.45) == 4
    assert model.trim_code(swings.get, 0.15, 0.95) == 7
    assert model.trim_code(swings.get, 0.35, 0.38) == 4
    with pytest.raises(ModelError):
        model.trim_code(swings.get, 0.9, 0.95)


def test_steps_read_swing_frequency_and_flags():
    time = np.arange(0, 6e-9, 2e-12)
    freq = [5.0e9, 5.2e9]
    swing = [0.2, 0.4]
    phase = np.cumsum(np.where(time < 3e-9, freq[0], freq[1])) * 2e-12 * 2 * np.pi
    amp = np.where(time < 3e-9, swing[0], swing[1])
    data = {
        "time": time,
        "tank_p": 1.8 + amp * np.sin(phase),
        "ckp": 0.9 + 0.9 * np.tanh(5 * np.sin(phase)),
        "amp_ok": np.full_like(time, 1.8),
        "amp_high": np.where(time > 4e-9, 1.8, 0.0),
    }
    rows = model.steps(data, VDD, [0, 3e-9], 3e-9, 1.5e-9)
    assert rows[0]["swing"] == pytest.approx(0.2, rel=0.01)
    assert rows[1]["swing"] == pytest.approx(0.4, rel=0.01)
    assert rows[0]["freq"] == pytest.approx(5.0e9, rel=0.002)
    assert rows[1]["freq"] == pytest.approx(5.2e9, rel=0.002)
    assert (rows[0]["ok"], rows[0]["high"], rows[1]["high"]) == (True, False, True)


# tuning
def test_lock_voltage_on_a_known_curve():
    law = lambda volts: 4.9e9 + 0.27e9 * (volts - 0.85) - 0.05e9 * (volts - 0.85) ** 2  # noqa: E731
    points = [(volts, law(volts)) for volts in (0.85, 0.65, 1.05)]
    value, slope, curve = model.quadratic(points, 0.85)
    assert slope == pytest.approx(0.27e9, rel=1e-6)
    assert curve == pytest.approx(-0.05e9, rel=1e-6)
    volts = model.lock_voltage(value, slope, curve, 0.85)
    assert law(volts) == pytest.approx(model.F_TARGET, rel=1e-9)
    assert volts > 0.85


def test_tuning_fit_refuses_a_missing_point():
    with pytest.raises(ModelError):
        model.quadratic([(0.85, 5e9), (0.65, math.nan), (1.05, 5.1e9)], 0.85)
    with pytest.raises(ModelError):
        model.quadratic([(0.85, 5e9), (0.85, 5e9), (1.05, 5.1e9)], 0.85)


# filter
def admittance(freq, r, c1, c2):
    omega = 2 * np.pi * freq
    value = 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))
    return {"time": freq, "real": value.real, "imag": value.imag}


def test_filter_values_recover_r_c1_c2():
    freq = np.logspace(4, 9, 51)
    r, c1, c2 = model.filter_values(admittance(freq, 8.27e3, 52.2e-12, 0.6e-12))
    assert r == pytest.approx(8.27e3, rel=0.01)
    assert c1 == pytest.approx(52.2e-12, rel=0.01)
    assert c2 == pytest.approx(0.6e-12, rel=0.01)


def test_filter_values_refuse_another_network():
    freq = np.logspace(4, 9, 51)
    data = admittance(freq, 8.27e3, 52.2e-12, 0.6e-12)
    data["real"] = data["real"] * (1 + freq / 1e8)
    with pytest.raises(ModelError):
        model.filter_values(data)


# figures from logs and parameter files
def test_echoed_value_and_its_absence():
    assert model.echoed("x\nup_1 = 0.000198615\n", "up_1") == pytest.approx(198.615e-6)
    with pytest.raises(ModelError):
        model.echoed("up_1 = nan\n", "up_1")
    with pytest.raises(ModelError):
        model.echoed("dn_1 = 1e-4\n", "up_1")


def test_param_text_needs_every_value():
    fit = {name: 1.0 for name in model.NAMES}
    text = model.param_text(fit, "test")
    assert text.startswith("* test\n.param model_inv0=1")
    assert all(f"model_{name}=" in text for name in model.NAMES)
    del fit["c2"]
    with pytest.raises(ModelError):
        model.param_text(fit, "test")


# settling
def test_settle_time_after_the_last_large_error():
    edges = np.arange(60) * model.T_REF
    errors = np.where(np.arange(60) < 25, 50e-12, 5e-12)
    errors[10] = -30e-12
    assert model.settle_time(edges, errors) == pytest.approx(edges[25])
    assert model.settle_time(edges, -errors) == pytest.approx(edges[25])
    assert model.settle_time(edges, np.full(60, 25e-12)) is None


def test_lock_and_relock_from_waveforms():
    period = model.T_REF
    release = 0.2e-6
    edges = 1e-9 + np.arange(int(6e-6 / period)) * period
    gap = (edges > 3e-6) & (edges < 3e-6 + 157 * period)
    ref = edges[~gap]
    back = ref[ref > 3e-6][0]
    # fb settles 1.5 us after release and 0.8 us after the reference returns
    error = np.where(ref < release + 1.5e-6, 200e-12, 3e-12)
    error = np.where((ref >= back) & (ref < back + 0.8e-6), -300e-12, error)
    fb = ref - error
    time = np.arange(0, 6e-6, 10e-12)
    data = {
        "time": time,
        "ref": clock(time, ref, period / 2),
        "fb": clock(time, fb, period / 2),
        "rst_n": np.where(time > release, VDD, 0.0),
        "pfd_rst": np.where(time > 0.5e-6, 0.0, VDD),
        "lock": np.where(time > 2.0e-6, VDD, 0.0),
    }
    lock, relock, locked = bench_script("model").lock_and_relock(data, VDD)
    assert locked
    assert lock == pytest.approx(2.0e-6 - release, abs=15e-9)
    assert relock == pytest.approx(0.8e-6, abs=2 * period)

    # a lock flag that comes before the error settles does not count
    data["lock"] = np.where(time > 1.0e-6, VDD, 0.0)
    lock, _, _ = bench_script("model").lock_and_relock(data, VDD)
    assert lock == pytest.approx(1.5e-6, abs=2 * period)


def test_lock_without_flag_is_a_lower_bound():
    period = model.T_REF
    edges = 1e-9 + np.arange(int(4e-6 / period)) * period
    ref = edges[(edges < 2e-6) | (edges > 2e-6 + 157 * period)]
    time = np.arange(0, 4e-6, 10e-12)
    data = {"time": time, "ref": clock(time, ref, period / 2), "fb": clock(time, ref - 2e-12, period / 2),
            "rst_n": np.where(time > 0.2e-6, VDD, 0.0), "pfd_rst": np.where(time > 0.5e-6, 0.0, VDD),
            "lock": np.zeros_like(time)}
    lock, _, locked = bench_script("model").lock_and_relock(data, VDD)
    assert not locked
    assert lock == pytest.approx(ref[ref < 2e-6][-1] - 0.2e-6, abs=15e-9)


# behavioural loop from a held state
VALUES = dict(
    inv0=0.03628, inv1=0.0006, inv2=0.0, flock=5.0e9, vcentre=0.85, kvco=275e6, kcurve=0.0,
    tail_ref=7.0, tail_slope=0.0, tail_curve=0.0, ok_v=0.2, high_v=0.48, run_v=0.06, amp_tau=4e-9,
    latency=7.1e-9, cclk_latency=7.6e-9, fb_edge=80e-12, fb_rest=1.0, fb_rest_time=2.3e-9,
    cclk_rest=0.0, cclk_rest_time=1.0e-9, reset_delay=280e-12, fb_threshold=0.9, late_time=1.5e-9,
    preset_v=0.85, preset_r=930.0, r=8.27e3, c1=52.2e-12, c2=1.5e-12,
    **{f"low{code}": 0.07 * code for code in range(1, 8)},
    **{f"high{code}": 0.07 * code for code in range(1, 8)},
    **{f"up{code}": 150e-6 + 50e-6 * code for code in range(4)},
    **{f"dn{code}": 150e-6 + 50e-6 * code for code in range(4)},
)


@pytest.fixture
def state_bench(tmp_path, monkeypatch):
    """The shared runner on a folder with a header and netlist that hold no kit devices."""
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* no kit devices in the model deck\n.param vdd=1.8\n")
    netlist.write_text("* none\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    return runner.Bench()


LOCK_VTUNE = 0.85 + (5.0e9 - 1e9 / math.sqrt(0.03988)) / 275e6


def test_model_oscillator_keeps_latency_and_divider_rates(state_bench):
    values = dict(VALUES)
    values["fb_rest_time"], values["cclk_rest_time"] = model.rest_times(values, 32 / 5.0e9)
    model.run_from_state(state_bench, values, 6, 5, LOCK_VTUNE, 0.0, 3)
    data = model.table(state_bench, "model_state", ["ref", "fb", "cclk", "vtune"])
    released = model.RELEASE + 50e-12 / 2
    fb = measure.crossings(data["time"], data["fb"], VDD / 2, "rise")
    fb = fb[fb > released]
    # The first edge follows the fitted latency and then every 32 oscillator cycles at 5.0 GHz.
    assert fb[0] - released == pytest.approx(VALUES["latency"], abs=20e-12)
    assert np.diff(fb[:3]) == pytest.approx([32 / 5.0e9] * 2, rel=2e-3)
    cclk = measure.crossings(data["time"], data["cclk"], VDD / 2, "rise")
    cclk = cclk[cclk > released]
    assert cclk[0] - released == pytest.approx(VALUES["cclk_latency"], abs=20e-12)
    assert cclk[1] - cclk[0] == pytest.approx(64 / 5.0e9, rel=2e-3)


@pytest.mark.parametrize("error", [100e-12, -100e-12])
def test_run_from_state_starts_at_its_error_and_corrects_it(state_bench, error):
    ref, errors = model.run_from_state(state_bench, VALUES, 6, 5, LOCK_VTUNE, error, 40)
    assert ref.size == errors.size == 40
    assert np.all(np.diff(ref) == pytest.approx(model.T_REF, rel=1e-3))
    assert errors[0] == pytest.approx(error, abs=1e-12)
    assert abs(errors[-1]) < 0.3 * abs(error)


def test_run_from_state_refuses_a_missing_value(state_bench):
    values = dict(VALUES)
    del values["kvco"]
    with pytest.raises(ModelError):
        model.run_from_state(state_bench, values, 6, 5, 0.85, 0.0, 10)


# lock point measured by the caller
PUMP_LOG = """up_0 = 0.000149
dn_0 = 0.000150
up_1 = 0.000198
dn_1 = 0.000202
up_2 = 0.000248
dn_2 = 0.000249
up_3 = 0.000297
dn_3 = 0.000298
out_cap = 5.7e-14
preset_i1 = 1.0e-05
preset_i2 = -9.0e-05
"""


def fake_decks(monkeypatch, folder, late=True):
    """Stand in for the pump, detector and filter decks with outputs of known values."""
    period = model.T_REF
    time = np.arange(0, 35e-9, 2e-12)
    ref = 3e-9 + np.arange(5) * period
    fb = ref + 10e-12
    fb[3] += 3e-9
    up_start, dn_start = ref + 300e-12, fb + 312e-12
    ends = np.maximum(up_start, dn_start) + 280e-12
    columns = {
        "ref": clock(time, ref, period / 2), "fb": clock(time, fb, period / 2),
        "up": np.maximum.reduce([clock(time, [start], end - start) for start, end in zip(up_start, ends)]),
        "dn": np.maximum.reduce([clock(time, [start], end - start) for start, end in zip(dn_start, ends)]),
    }
    columns["late"] = clock(time, [up_start[3] + 1.5e-9], 10e-9) if late else np.zeros_like(time)
    freq = np.logspace(4, 9, 51)
    filt = admittance(freq, 8.27e3, 52.2e-12, 0.6e-12)

    def run_deck(bench, name, params=None, includes=(), osdi=(), label=None):
        if name == "model_pfd":
            rows = np.column_stack([np.column_stack([time, columns[key]]) for key in ("ref", "fb", "up", "dn", "late")])
            np.savetxt(folder / "model_pfd.txt", rows)
        if name == "model_filter":
            np.savetxt(folder / "model_filter.txt",
                       np.column_stack([freq, filt["real"], freq, filt["imag"]]))
        return PUMP_LOG if name == "model_pump" else ""

    monkeypatch.setattr(model, "run_deck", run_deck)


TUNING = {"fcentre": 4.98e9, "vcentre": 0.85, "kvco": 250e6, "kcurve": 0.0}


def test_fit_lock_measures_pump_detector_and_filter(tmp_path, monkeypatch, state_bench):
    fake_decks(monkeypatch, tmp_path)
    fit = model.fit_lock(state_bench, 5, 6, TUNING, 7.37e-9, 54e-12, 0.65e-12)
    assert fit["vtune"] == pytest.approx(0.85 + 20e6 / 250e6)
    assert (fit["up1"], fit["dn1"]) == (pytest.approx(198e-6), pytest.approx(202e-6))
    assert fit["preset_r"] == pytest.approx(0.1 / 100e-6)
    assert fit["preset_v"] == pytest.approx(fit["vtune"] + 10e-6 * 1000)
    assert fit["reset_pulse"] == pytest.approx(280e-12, abs=3e-12)
    assert fit["late_time"] == pytest.approx(1.5e-9, abs=3e-12)
    # fb's path is 12 ps slower than ref's, so the model's fb threshold sits above mid-rail
    assert fit["fb_threshold"] == pytest.approx(0.9 + 12e-12 * 1.0986 * 1.8 / 54e-12, abs=0.01)
    assert fit["r"] == pytest.approx(8.27e3, rel=0.01)
    assert fit["c2"] == pytest.approx(0.6e-12 + 0.65e-12 + 57e-15 + 40e-15, rel=0.01)
    assert set(model.NAMES) <= set(fit)
    assert model.loop_of(fit).kvco == pytest.approx(250e6)


def test_fit_lock_refuses_a_garbled_input(tmp_path, monkeypatch, state_bench):
    fake_decks(monkeypatch, tmp_path)
    bench = state_bench
    with pytest.raises(ModelError):
        model.fit_lock(bench, 5, 6, {"fcentre": 4.98e9, "vcentre": 0.85, "kvco": 250e6}, 7.37e-9, 54e-12, 0.65e-12)
    with pytest.raises(ModelError):
        model.fit_lock(bench, 5, 6, TUNING, "x", 54e-12, 0.65e-12)
    with pytest.raises(ModelError):
        model.fit_lock(bench, 5, 6, TUNING, 7.37e-9, -54e-12, 0.65e-12)


def test_fit_lock_fails_without_the_late_flag(tmp_path, monkeypatch, state_bench):
    fake_decks(monkeypatch, tmp_path, late=False)
    with pytest.raises(ModelError):
        model.fit_lock(state_bench, 5, 6, TUNING, 7.37e-9, 54e-12, 0.65e-12)


def test_rest_times_for_either_reset_level():
    period = 6.4e-9
    fb, cclk = model.rest_times({"latency": 7.37e-9, "cclk_latency": 13.88e-9, "fb_rest": 1.0,
                                 "cclk_rest": 1.0}, period)
    assert fb == pytest.approx(7.37e-9 - 0.75 * period)
    assert cclk == pytest.approx(13.88e-9 - 1.5 * period)
    fb, _ = model.rest_times({"latency": 7.37e-9, "cclk_latency": 13.88e-9, "fb_rest": 0.0,
                              "cclk_rest": 1.0}, period)
    assert fb == pytest.approx(7.37e-9 - 0.25 * period)
    with pytest.raises(ModelError):
        model.rest_times({"latency": 4.0e-9, "cclk_latency": 13.88e-9, "fb_rest": 1.0, "cclk_rest": 1.0}, period)


LATE_DECK = """* late flag with late_clr held high
.include {header}
vdd vdd 0 1.8
vref ref 0 pwl(0 0 1n 0 1.05n 1.8)
vfb fb 0 0
vpfd_rst pfd_rst 0 pwl(0 0 4.5n 0 4.55n 1.8)
vhold hold 0 0
vpreset preset 0 0
varm arm 0 0
vclear late_clr 0 1.8
vpd pd 0 0
vicp0 icp0 0 1.8
vicp1 icp1 0 0
cload vtune 0 10p
npump ref fb pfd_rst hold preset arm late_clr pd icp0 icp1 vtune up dn late vdd 0 pump
.model pump fujclk_pfdcp late_time=1.5e-9
.control
pre_osdi {osdi}
tran 10p 7n
wrdata {table} late
.endc
.end
"""


def test_model_late_flag_set_wins_over_clear(tmp_path):
    # An UP pulse from 1 ns expires at 2.5 ns while late_clr is high, and the detector's reset ends it at 4.5 ns.
    osdi = [path for path in model.compile_osdi(tmp_path) if path.stem == "fujclk_pfdcp"]
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = tmp_path / "late.sp"
    deck.write_text(LATE_DECK.format(header=header, osdi=osdi[0], table=tmp_path / "late.txt"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time, late = np.loadtxt(tmp_path / "late.txt", unpack=True)
    level = lambda when: np.interp(when, time, late)
    assert level(2.0e-9) < 0.1
    assert level(4.0e-9) > 1.7
    assert level(6.5e-9) < 0.1
