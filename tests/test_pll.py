"""Loop bench helpers and bench start-up"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from fujclk import pll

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
    table = {"time": time, "v_ref": ref, "v_fb": fb}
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


def test_bench_refuses_an_unknown_standin(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(pll.BenchError, match="no stand-in"):
        pll.Bench(["nokit_block"])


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
