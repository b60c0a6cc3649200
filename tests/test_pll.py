"""Loop bench helpers and bench start-up"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from fujclk import pll
from scripts import bench_script

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_fit_recovers_a_known_curve():
    law = lambda volts: 4.9 + 0.27 * (volts - 0.8) - 0.05 * (volts - 0.8) ** 2  # noqa: E731
    points = [(volts, law(volts)) for volts in (0.95, 0.65, 0.8)]
    fit = pll.fit_tuning(points, 0.8)
    assert fit["fcentre"] == pytest.approx(4.9e9, rel=1e-9)
    assert fit["kvco"] == pytest.approx(0.27e9, rel=1e-6)
    assert fit["kcurve"] == pytest.approx(-0.05e9, rel=1e-6)


def test_fit_slope_has_its_sign():
    falling = [(0.65, 5.1), (0.8, 5.0), (0.95, 4.9)]
    assert pll.fit_tuning(falling, 0.8)["kvco"] == pytest.approx(-0.667e9, rel=1e-3)


def test_fit_needs_three_voltages():
    with pytest.raises(pll.BenchError):
        pll.fit_tuning([(0.8, 5.0), (0.8, 5.0), (0.9, 5.1)], 0.8)


def test_cycles_between_feedback_edges():
    clock = np.arange(200) * 200e-12 + 10e-12
    fb = np.array([0.0, 32, 64, 96]) * 200e-12
    assert pll.cycles_between(clock, fb).tolist() == [32, 32, 32]
    short = np.array([0.0, 31, 64]) * 200e-12
    assert pll.cycles_between(clock, short).tolist() == [31, 33]


def test_last_cycles_pick_the_largest_either_sign():
    errors = np.array([300, 100, 5, -12, 3, 4, 2, 1, 0, -1, 2, 7]) * 1e-12
    assert pll.stats_last(errors) == pytest.approx(12e-12)
    assert pll.stats_last(-errors) == pytest.approx(12e-12)
    with pytest.raises(pll.BenchError):
        pll.stats_last(errors[:5])


def test_phase_trace_from_waves():
    time = np.arange(0, 70e-9, 5e-12)
    period = pll.T_REF

    def clock(delay):
        phase = np.mod(time - delay, period)
        rising = np.clip(phase / 40e-12, 0, 1)
        return 1.8 * np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / 40e-12, 0, 1), rising)

    fb = clock(0)
    ref = clock(100e-12)
    table = {"time": time, "ref": ref, "fb": fb}
    _, errors, _ = pll.phase_trace(table, 1.8, 1e-9, least=8)
    assert errors == pytest.approx(np.full(errors.size, 100e-12), abs=0.5e-12)


@pytest.mark.parametrize("script", ["loop.py", "power.py", "vco.py", "gate.py"])
def test_bench_refuses_to_run_outside_signoff(script):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr + result.stdout


def test_bench_refuses_a_garbled_supply(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8V")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(pll.BenchError, match="not a number"):
        pll.Bench()


def signoff_env(tmp_path, monkeypatch, process):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_PROCESS", process)):
        monkeypatch.setenv(name, str(value))


@pytest.mark.parametrize("process, expected", [("ff", True), ("tt", False), ("ss", False), ("nokit", False)])
def test_power_up_from_pd_only_at_the_fast_process(tmp_path, monkeypatch, process, expected):
    signoff_env(tmp_path, monkeypatch, process)
    assert pll.Bench().from_pd is expected
    assert pll.starts_from_pd(process) is expected


def test_lock_plot_refuses_garbled_csv(tmp_path):
    source = tmp_path / "lock.csv"
    source.write_text("time_us,phase_error_ps,vtune_v\n0.1,abc,0.8\n0.2,3,0.8\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_lock.py"), str(source),
                             str(tmp_path / "lock.png")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    missing = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_lock.py"), str(tmp_path / "none.csv"),
                              str(tmp_path / "lock.png")], capture_output=True, text=True, timeout=60)
    assert missing.returncode != 0
    assert "no such file" in missing.stderr


def test_lock_plot_draws(tmp_path):
    source = tmp_path / "lock.csv"
    rows = [f"{0.0064 * k:.4f},{350 * 0.9 ** k:.2f},{0.87 + 0.001 * k:.4f}" for k in range(40)]
    source.write_text("time_us,phase_error_ps,vtune_v\n" + "\n".join(rows) + "\n")
    target = tmp_path / "lock.png"
    subprocess.run([sys.executable, str(ROOT / "tools" / "plot_lock.py"), str(source), str(target)],
                   check=True, capture_output=True, timeout=60)
    assert target.stat().st_size > 1000


def ramp_clock(time, starts, rise, vdd=1.8, high=1e-9):
    wave = np.zeros_like(time)
    for start in starts:
        up = np.clip((time - start) / rise, 0, 1)
        down = np.clip((time - start - high) / rise, 0, 1)
        wave += vdd * (up - down)
    return wave


def test_rise_times_of_a_linear_edge():
    time = np.arange(0, 10e-9, 1e-12)
    wave = ramp_clock(time, [1e-9, 4e-9], 125e-12)
    assert pll.rise_times(time, wave, 0.18, 1.62) == pytest.approx([100e-12, 100e-12], abs=1e-12)
    slow = ramp_clock(time, [1e-9, 4e-9], 250e-12)
    assert pll.rise_times(time, slow, 0.18, 1.62) == pytest.approx([200e-12, 200e-12], abs=1e-12)


def test_rise_times_skip_a_runt():
    time = np.arange(0, 10e-9, 1e-12)
    wave = ramp_clock(time, [4e-9], 125e-12)
    wave += np.where((time > 1e-9) & (time < 1.2e-9), 1.0, 0.0)
    assert pll.rise_times(time, wave, 0.18, 1.62) == pytest.approx([100e-12], abs=1e-12)


def test_rise_times_need_a_whole_edge():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(pll.BenchError):
        pll.rise_times(time, np.full(time.size, 0.9), 0.18, 1.62)


def test_ripple_peak_to_peak():
    time = np.arange(0, 20e-9, 1e-12)
    wave = 1.8 + 0.004 * np.sin(2 * np.pi * 1e9 * time) + np.where(time < 2e-9, 0.1, 0.0)
    assert pll.peak_to_peak(time, wave, 5e-9, 20e-9) == pytest.approx(8e-3, rel=1e-3)
    with pytest.raises(pll.BenchError):
        pll.peak_to_peak(time, wave, 30e-9, 40e-9)


def test_samples_before_edges():
    time = np.arange(0, 10e-9, 1e-12)
    wave = time * 1e8
    assert pll.samples_before(time, wave, [2e-9, 5e-9]) == pytest.approx([0.15, 0.45])
    with pytest.raises(pll.BenchError):
        pll.samples_before(time, wave, [0.2e-9])


def test_correction_sign():
    late = np.array([15, 12, 10, 8]) * 1e-12
    down = np.array([-1.7, -1.4, -1.2, -0.9]) * 1e-3
    assert pll.correction_sign(late, down) == 1
    assert pll.correction_sign(late, -down) == -1
    assert pll.correction_sign(-late, -down) == 1
    assert pll.correction_sign(-late, down) == -1
    with pytest.raises(pll.BenchError):
        pll.correction_sign(late, np.zeros(4))
    with pytest.raises(pll.BenchError):
        pll.correction_sign(late, down[:3])


def test_pulse_steps_ignore_a_slow_drift_and_ripple():
    time = np.arange(0, 40e-9, 1e-12)
    edges = np.array([10e-9, 16.4e-9, 22.8e-9])
    errors = np.array([15e-12, 300e-12, -20e-12])
    # a rising drift of 0.5 mV/ns, 10 GHz ripple and a 2 mV drop during each pulse
    wave = 0.8 + 0.5e6 * time + 0.01 * np.sin(2 * np.pi * 10e9 * time)
    for edge, error in zip(edges, errors):
        wave -= 2e-3 * np.clip((time - (edge - abs(error))) / (abs(error) + 0.2e-9), 0, 1)
    steps = pll.pulse_steps(time, wave, edges, errors)
    assert steps == pytest.approx(np.full(3, -2e-3), abs=2e-5)
    single = pll.pulse_steps(time, wave, edges[:1], errors[:1])
    assert single == pytest.approx(-2e-3 + 0.5e6 * (2e-9 + 15e-12 + 0.5e-9 + 0.4e-9), abs=2e-5)
    assert pll.correction_sign(errors, steps) == 1
    assert pll.correction_sign(-errors, steps) == -1
    with pytest.raises(pll.BenchError):
        pll.pulse_steps(time, wave, [39.9e-9], [0.0])


def test_window_mean():
    time = np.arange(0, 10e-9, 1e-12)
    wave = 1.0 + 0.02 * np.sin(2 * np.pi * 10e9 * time)
    assert pll.window_mean(time, wave, 2e-9, 2.4e-9) == pytest.approx(1.0, abs=1e-5)
    assert pll.window_mean(time, 2 * time, 2e-9, 4e-9) == pytest.approx(6e-9)


def test_model_error_in_percent_of_the_start():
    transistor = np.array([15, 12, 10, 9]) * 1e-12
    model = np.array([15, 13, 7, 9]) * 1e-12
    assert pll.model_error_pct(transistor, model, 15e-12) == pytest.approx(20)
    assert pll.model_error_pct(model, transistor, 15e-12) == pytest.approx(20)
    assert pll.model_error_pct(transistor, model, -15e-12) == pytest.approx(20)
    longer = np.append(model, [1e-9, 2e-9])
    assert pll.model_error_pct(transistor, longer, 15e-12) == pytest.approx(20)


@pytest.mark.parametrize("model", [np.array([15, 13, 7]) * 1e-12, np.array([15, np.nan, 7, 9]) * 1e-12])
def test_model_error_refuses_short_or_garbled(model):
    with pytest.raises(pll.BenchError):
        pll.model_error_pct(np.array([15, 12, 10, 9]) * 1e-12, model, 15e-12)


def test_model_error_needs_a_start():
    with pytest.raises(pll.BenchError):
        pll.model_error_pct(np.zeros(4), np.zeros(4), 0.0)


@pytest.mark.parametrize("edge", [60e-12, 120e-12])
def test_fitted_oscillator_edge_and_latency(tmp_path, edge):
    deck = tmp_path / "osc.sp"
    out = tmp_path / "fb.txt"
    deck.write_text(f"""* fitted oscillator edge
.param fb_edge={edge}
.include {ROOT / "model" / "osc_div.spice"}
vdd vddd 0 1.8
vtune vtune 0 0.85
vrst div_rst 0 pwl(0 1.8 5n 1.8 5.05n 0)
xosc vtune div_rst fb vddd 0 osc_div fcentre=5e9 vcentre=0.85 kvco=275e6 kcurve=0 latency=7.4e-9
.control
tran 1p 25n 0 2p
wrdata {out} v(fb)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, timeout=120, cwd=tmp_path)
    from fujclk import measure
    table = measure.load_table(out, ["v_fb"])
    time, wave = table["time"], table["v_fb"]
    later = time > 5.05e-9
    edges = measure.crossings(time[later], wave[later], 0.9, "rise") - 5.025e-9
    assert edges[np.argmin(np.abs(edges - 7.4e-9))] == pytest.approx(7.4e-9, abs=20e-12)
    assert pll.rise_times(time[later], wave[later], 0.18, 1.62)[0] == pytest.approx(edge, rel=0.05)


TUNING = {"fcentre": 5.0e9, "vcentre": 0.856, "kvco": 276e6, "kcurve": -40e6}
PRESET = {"band": 6, "tail": 5, "vtune": 0.856, **TUNING}
START = {"latency": 7.6e-9, "edge": 65e-12}


class FakeModel:
    class ModelError(RuntimeError):
        pass

    def __init__(self, drift):
        self.drift = drift
        self.calls = []

    def fit_lock(self, bench, band, tail, tuning, latency_s, fb_edge_s, vtune_cap_f):
        self.fitted = (band, tail, tuning, latency_s, fb_edge_s, vtune_cap_f)
        return {"vtune": tuning["vcentre"]}

    def run_from_state(self, bench, fit, band, tail, vtune_v, error_s, cycles):
        self.calls.append(vtune_v)
        errors = error_s + self.drift[vtune_v] * np.arange(cycles)
        return np.arange(cycles) * pll.T_REF, errors


def test_model_comparison_starts_at_both_voltages(monkeypatch):
    loop = bench_script("loop")
    fake = FakeModel({0.856: -0.3e-12, 0.851: -1.5e-12})
    monkeypatch.setitem(sys.modules, "fujclk.model", fake)
    monkeypatch.setattr("fujclk.model", fake, raising=False)
    transistors = 15e-12 - 0.6e-12 * np.arange(10)
    agreement, held, model_lock = loop.compare_model(None, PRESET, {"lock": 0.851, "offset": 0.0}, START,
                                                     0.7e-12, transistors)
    assert fake.fitted == (6, 5, TUNING, 7.6e-9, 65e-12, 0.7e-12)
    assert fake.calls == [0.856, 0.851]
    assert agreement == pytest.approx(100 * 9 * 0.3 / 15)
    assert held == pytest.approx(100 * 9 * 0.9 / 15)
    assert model_lock == 0.856


@pytest.mark.parametrize("offset", [1.4e6, -0.7e6])
def test_model_takes_the_whole_ip_offset(monkeypatch, offset):
    loop = bench_script("loop")
    fake = FakeModel({0.856: 0.0, 0.851: 0.0})
    monkeypatch.setitem(sys.modules, "fujclk.model", fake)
    monkeypatch.setattr("fujclk.model", fake, raising=False)
    loop.compare_model(None, PRESET, {"lock": 0.851, "offset": offset}, START, 0.7e-12, np.full(10, 15e-12))
    tuning = fake.fitted[2]
    assert tuning["fcentre"] == pytest.approx(TUNING["fcentre"] + offset, abs=1.0)
    assert {name: tuning[name] for name in ("vcentre", "kvco", "kcurve")} == \
        {name: TUNING[name] for name in ("vcentre", "kvco", "kcurve")}
    assert PRESET["fcentre"] == TUNING["fcentre"]


def test_model_failure_stops_the_bench(monkeypatch):
    loop = bench_script("loop")
    fake = FakeModel({})

    def broken(*args):
        raise FakeModel.ModelError("no edge")

    fake.fit_lock = broken
    monkeypatch.setitem(sys.modules, "fujclk.model", fake)
    monkeypatch.setattr("fujclk.model", fake, raising=False)
    with pytest.raises(pll.BenchError, match="model: no edge"):
        loop.compare_model(None, PRESET, {"lock": 0.851, "offset": 1e6}, START, 0.7e-12, np.full(10, 15e-12))


# whole-deck runs
PLACED_LOG = """first_fb = 1.26e-08
ref_lag = 2.94e-11
close = 1.16e-08
ref_start = 1.26156e-08
"""


def test_placed_timing_from_the_log():
    start = pll.placed(PLACED_LOG)
    assert start["ref_lag"] == pytest.approx(29.4e-12)
    assert start["first_fb"] - start["close"] == pytest.approx(1e-9)
    assert start["ref_start"] - start["first_fb"] == pytest.approx(15.6e-12)


def test_placed_timing_refuses_garbled_or_missing():
    with pytest.raises(pll.BenchError, match="out of order"):
        pll.placed(PLACED_LOG.replace("close = 1.16e-08", "close = 1.27e-08"))
    with pytest.raises(pll.BenchError, match="printed no ref_start"):
        pll.placed(PLACED_LOG.replace("ref_start", "ref_begin"))
    with pytest.raises(pll.BenchError, match="not a number"):
        pll.placed(PLACED_LOG.replace("2.94e-11", "nan%"))


def test_supply_power_over_a_window():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where(time < 10e-9, -10e-3, -30e-3)
    assert pll.supply_power(time, current, 1.8, 0, 10e-9) == pytest.approx(18e-3, rel=2e-3)
    assert pll.supply_power(time, current, 1.8, 10e-9, 20e-9) == pytest.approx(54e-3, rel=2e-3)
    assert pll.supply_power(time, current, 1.8, 5e-9, 15e-9) == pytest.approx(36e-3, rel=2e-3)
    with pytest.raises(pll.BenchError, match="points between"):
        pll.supply_power(time, current, 1.8, 30e-9, 40e-9)


class FakeBench:
    def __init__(self, folder, from_pd):
        self.folder = folder
        self.vdd = 1.89
        self.from_pd = from_pd
        self.blocks = []
        self.runs = []

    def run_deck(self, deck, label, params, includes):
        self.runs.append((deck, label, params, includes))
        (self.folder / "top.txt").write_text("".join(f"{k * 1e-12:.3e} {k * 1e-3:.4f} " * 10 + "\n" for k in range(5)))
        return "log"

    def table(self, name, columns):
        from fujclk import measure
        return measure.load_table(self.folder / name, columns)


@pytest.mark.parametrize("from_pd", [True, False])
def test_whole_deck_powers_up_from_pd_where_asked(tmp_path, from_pd):
    bench = FakeBench(tmp_path, from_pd)
    _, table = pll.run_top(bench, "loop_tune", {"band": 12, "tail": 2}, 0.80, 0.81, tune_stop=17e-9)
    deck, label, params, includes = bench.runs[0]
    assert (deck, label) == ("top.sp", "loop_tune")
    assert params["pd_start"] == (1.89 if from_pd else 0)
    assert (params["band"], params["tail"], params["vtune_start"], params["vtune_zero"]) == (12, 2, 0.80, 0.81)
    assert any(path.name == "top_from_pd.sp" for path in includes) is from_pd
    assert any(path.name == "top_lanes_gated.sp" for path in includes)
    assert table["vtune"][-1] == pytest.approx(4e-3)


def test_whole_deck_refuses_unknown_lanes(tmp_path):
    with pytest.raises(pll.BenchError, match="lane loads"):
        pll.run_top(FakeBench(tmp_path, False), "power", {"band": 5, "tail": 5}, 0.8, 0.8, lanes="nokit")


@pytest.mark.parametrize("deck, params", [
    ("top.sp", {"band": 5, "tail": 5, "vtune_start": 0.8, "vtune_zero": 0.8, "div_release": 5e-9, "maxstep": 5e-12,
                "pd_start": 0, "tune_stop": 17e-9, "error": 15e-12, "cycles": 10, "last_span": 3e-10,
                "gate_level": 1.8}),
    ("loop_vco.sp", {"band": 5, "tail": 5, "vtune": 0.8, "stop": 12e-9}),
    ("loop_vtune_cap.sp", {"band": 5, "tail": 5, "vtune": 0.8}),
    ("loop_settle.sp", {"fcentre": 5e9, "vcentre": 0.8, "kvco": 2.7e8, "kcurve": -4e7, "latency": 7.6e-9,
                        "fb_edge": 65e-12, "vtune_cap": 0.7e-12, "vtune_start": 0.8, "div_release": 5e-9,
                        "close": 11.6e-9, "ref_delay": 3e-9, "stop": 0.76e-6}),
])
def test_decks_hold_every_parameter_the_scripts_set(deck, params):
    from fujclk import bench
    text = bench.set_params((ROOT / "benches" / deck).read_text(), params)
    assert ".control" in text
    with pytest.raises(pll.BenchError, match="no parameter nokit"):
        bench.set_params((ROOT / "benches" / deck).read_text(), {"nokit": 1})


def tune_table(freq, kick=0.02, held=0.81):
    time = np.arange(0, 17e-9, 2e-12)
    vtune = held + kick * np.exp(-np.clip(time - 1e-9, 0, None) / 12e-9) * (time > 1e-9)
    fb = 1.8 - ramp_clock(time, [9.4e-9], 50e-12, high=3.2e-9)
    return {"time": time, "vtune": vtune, "zero": np.full(time.size, held), "fb": fb,
            "ckp": 0.9 + 0.9 * np.sin(2 * np.pi * freq * time)}


def test_first_rise_after_the_release():
    table = tune_table(5e9)
    fall, rise = pll.first_rise(table, 1.8)
    assert (fall, rise) == (pytest.approx(9.425e-9, abs=1e-12), pytest.approx(12.625e-9, abs=1e-12))
    with pytest.raises(pll.BenchError, match="neither fell"):
        pll.first_rise(table, 1.8, after=13e-9)


@pytest.mark.parametrize("offset", [2e6, -2e6])
def test_tune_run_reads_kick_and_lock_voltage(monkeypatch, offset):
    loop = bench_script("loop")
    table = tune_table(5e9 + offset)
    monkeypatch.setattr(pll, "run_top", lambda *args, **values: ("log", table))
    bench = type("FakeBench", (), {"vdd": 1.8})()
    state = loop.tune_run(bench, {**PRESET, "vtune": 0.81})
    assert state["kick"] == pytest.approx(0.02, rel=1e-3)
    assert state["lock"] == pytest.approx(0.81 - loop.TUNE_SHIFT - offset / PRESET["kvco"], abs=0.05e-3)
    assert state["vtune"] == pytest.approx(state["lock"] - loop.KICK_GUESS)
    assert state["zero"] == state["lock"]
    assert state["fall_to_rise"] == pytest.approx(3.2e-9 * (1 + offset / 5e9), abs=0.1e-12)

    # offset at C1's 0.81 V, where vtune's mean from 9 to 17 ns would read about 2 MHz more
    away = 0.81 - PRESET["vcentre"]
    alone = PRESET["fcentre"] + PRESET["kvco"] * away + PRESET["kcurve"] * away ** 2
    assert state["offset"] == pytest.approx(5e9 + offset - alone, abs=0.02e6)


def test_tune_run_refuses_a_lock_far_from_the_preset(monkeypatch):
    loop = bench_script("loop")
    monkeypatch.setattr(pll, "run_top", lambda *args, **values: ("log", tune_table(5.02e9)))
    bench = type("FakeBench", (), {"vdd": 1.8})()
    with pytest.raises(pll.BenchError, match="over 50 mV"):
        loop.tune_run(bench, {**PRESET, "vtune": 0.81})


def whole_table(step=-1e-3, rise=60e-12):
    time = np.arange(0, 80e-9, 2e-12)
    fb_edges = 10.1e-9 + pll.T_REF * np.arange(11)
    errors = 15e-12 * 0.9 ** np.arange(11)
    fb = ramp_clock(time, fb_edges - rise / 2, rise, high=3.2e-9)
    ref = ramp_clock(time, fb_edges + errors - 25e-12, 50e-12, high=3.2e-9)
    vtune = 0.81 + step * np.sum([(time > edge + 1e-9) for edge in fb_edges], axis=0)
    return {"time": time, "ref": ref, "fb": fb, "vtune": vtune, "ckp": 0.9 + 0.9 * np.sin(2 * np.pi * 5e9 * time),
            "vdda": 1.8 + 1e-3 * np.sin(2 * np.pi * 1e9 * time), "vssa": np.zeros(time.size)}, errors


@pytest.mark.parametrize("step, sign", [(-1e-3, 1), (1e-3, -1)])
def test_loop_figures_of_a_known_run(step, sign):
    loop = bench_script("loop")
    table, aimed = whole_table(step)
    ref, errors, _ = pll.phase_trace(table, 1.8, 9.5e-9, least=10)
    ref, errors = ref[:10], errors[:10]
    assert errors == pytest.approx(aimed[:10], abs=0.5e-12)
    found = loop.loop_figures(table, 1.8, 9.5e-9, ref, errors, 10)
    assert found["counts"].tolist() == [32] * 10
    assert found["correction"] == sign
    assert found["fb_edge"] == pytest.approx(48e-12, abs=1e-12)
    assert found["ripple"] == pytest.approx(2e-3, rel=1e-2)
    assert found["vco"] == pytest.approx(5e9, rel=1e-6)


def test_loop_figures_see_a_slow_fb_edge():
    loop = bench_script("loop")
    table, _ = whole_table(rise=120e-12)
    ref, errors, _ = pll.phase_trace(table, 1.8, 9.5e-9, least=10)
    found = loop.loop_figures(table, 1.8, 9.5e-9, ref[:10], errors[:10], 10)
    assert found["fb_edge"] == pytest.approx(96e-12, abs=1e-12)


@pytest.mark.parametrize("target, expected", [(5.0, 10), (5.03, 9), (5.17, 6), (4.4, 15), (5.6, 0)])
def test_nearest_band_by_bisection(target, expected):
    # 5.40 GHz at band 0, 40 MHz lower each code; band 8 already run
    ran = []

    def at_band(band):
        ran.append(band)
        return 5.40 - 0.04 * band

    seen = {8: 5.40 - 0.32}
    assert pll.nearest_band(at_band, seen, target) == expected
    assert 8 not in ran and len(ran) == len(set(ran)) <= 4
    assert all(seen[band] == pytest.approx(5.40 - 0.04 * band) for band in ran)
