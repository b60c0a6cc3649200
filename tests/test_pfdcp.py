"""Detector and pump bench measurements, and the power bench's ripple"""

import importlib.util
import pathlib

import numpy as np
import pytest

from fujclk import measure, pll

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pfdcp = load("pfdcp")
power = load("power")


# spur from the tuning ripple
def test_tone_amplitude_finds_a_known_ripple_over_a_drift():
    time = np.linspace(0, 200e-9, 40001)
    wave = 0.85 + 0.02 * time / 200e-9 + 30e-6 * np.sin(2 * np.pi * pfdcp.F_REF * time + 0.7)
    wave += 10e-6 * np.sin(2 * np.pi * 2 * pfdcp.F_REF * time)
    amplitude = pfdcp.tone_amplitude(time, wave, pfdcp.F_REF, 20e-9, 24)
    assert amplitude == pytest.approx(30e-6, rel=0.02)


def test_tone_amplitude_refuses_a_short_trace():
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.tone_amplitude(time, np.zeros_like(time), pfdcp.F_REF, 20e-9, 24)


def test_tone_amplitude_refuses_garbled_samples():
    time = np.linspace(0, 200e-9, 2001)
    wave = np.zeros_like(time)
    wave[100] = np.nan
    with pytest.raises(pfdcp.BenchError):
        pfdcp.tone_amplitude(time, wave, pfdcp.F_REF, 20e-9, 24)


def test_spur_follows_gain_and_ripple():
    # 100 uV through 250 MHz/V is 25 kHz of deviation, a sideband 20*log10(25e3/312.5e6) below the carrier
    assert pfdcp.spur_dbc(250e6, 100e-6) == pytest.approx(-81.94, abs=0.01)
    assert pfdcp.spur_dbc(500e6, 100e-6) - pfdcp.spur_dbc(250e6, 100e-6) == pytest.approx(6.02, abs=0.01)


def test_spur_refuses_a_zero_ripple():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.spur_dbc(250e6, 0.0)


# oscillator gain and lock point
def test_tuning_fit_recovers_lock_point_and_slope():
    law = lambda volts: 4.95e9 + 270e6 * (volts - 0.8) - 50e6 * (volts - 0.8) ** 2  # noqa: E731
    points = [(volts, law(volts)) for volts in (1.0, 0.8, 0.9)]
    vlock, kvco = pfdcp.tuning_fit(points)
    assert law(vlock) == pytest.approx(5.0e9, rel=1e-9)
    assert kvco == pytest.approx(270e6 - 100e6 * (vlock - 0.8), rel=1e-6)


def test_tuning_fit_refuses_a_falling_curve():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.tuning_fit([(0.7, 5.05e9), (0.8, 5.0e9), (0.9, 4.95e9)])


def test_tuning_fit_refuses_a_curve_that_misses_the_target():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.tuning_fit([(0.7, 4.5e9), (0.8, 4.52e9), (0.9, 4.54e9)])


def test_tuning_fit_refuses_repeated_or_garbled_points():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.tuning_fit([(0.8, 4.9e9), (0.8, 5.0e9), (0.9, 5.1e9)])
    with pytest.raises(pfdcp.BenchError):
        pfdcp.tuning_fit([(0.7, float("nan")), (0.8, 5.0e9), (0.9, 5.1e9)])


# edges and pulses
def ramp_pulses(time, starts, widths, rise, vdd=1.8):
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        up = np.clip((time - start) / rise, 0, 1)
        down = np.clip((time - start - width) / rise, 0, 1)
        wave += vdd * (up - down)
    return wave


def test_rise_times_read_a_linear_edge():
    time = np.linspace(0, 20e-9, 200001)
    wave = ramp_pulses(time, [2e-9, 10e-9], [3e-9, 3e-9], 250e-12)
    assert pfdcp.rise_times(time, wave, 1.8) == pytest.approx([200e-12, 200e-12], abs=1e-12)


def test_rise_times_refuse_a_flat_trace():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.rise_times(time, np.zeros_like(time), 1.8)


def test_overlaps_take_the_shorter_pulse_of_each_cycle():
    period = 1 / pfdcp.F_REF
    time = np.linspace(0, 4 * period, 400001)
    starts = [0.1e-9 + k * period for k in range(4)]
    up = ramp_pulses(time, starts, [300e-12, 400e-12, 300e-12, 300e-12], 20e-12)
    dn = ramp_pulses(time, starts, [350e-12, 320e-12, 250e-12, 300e-12], 20e-12)
    widths = pfdcp.overlaps(time, up, dn, 1.8, 0.0)
    assert widths == pytest.approx([300e-12, 320e-12, 250e-12, 300e-12], abs=0.5e-12)
    swapped = pfdcp.overlaps(time, dn, up, 1.8, 0.0)
    assert swapped == pytest.approx(widths, abs=0.5e-12)


def test_overlaps_refuse_a_missing_dn():
    time = np.linspace(0, 20e-9, 20001)
    up = ramp_pulses(time, [1e-9, 7.4e-9], [300e-12, 300e-12], 20e-12)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.overlaps(time, up, np.zeros_like(time), 1.8, 0.0)


def test_windows_end_each_step():
    spans = pfdcp.windows(6e-9, 4e-9, 3, 1.5e-9)
    assert spans[0] == pytest.approx((8.5e-9, 9.95e-9))
    assert spans[2] == pytest.approx((16.5e-9, 17.95e-9))
    with pytest.raises(pfdcp.BenchError):
        pfdcp.windows(6e-9, 4e-9, 3, 5e-9)


# deck figures
def test_read_figures_from_a_log():
    log = (CASES / "pfdcp_lock.log").read_text()
    found = pfdcp.read_figures(log, ["icp_up_ua", "icp_dn_ua", "mismatch_lock_pct"])
    assert found == {"icp_up_ua": 199.2, "icp_dn_ua": 197.6, "mismatch_lock_pct": 0.806}


def test_read_figures_refuses_missing_and_garbled_values():
    log = (CASES / "pfdcp_lock.log").read_text()
    with pytest.raises(pfdcp.BenchError):
        pfdcp.read_figures(log, ["vtune_cap_f"])
    with pytest.raises(pfdcp.BenchError):
        pfdcp.read_figures(log.replace("icp_dn_ua = 197.6", "icp_dn_ua = "), ["icp_dn_ua"])
    with pytest.raises(pfdcp.BenchError):
        pfdcp.read_figures(log.replace("197.6", "nan"), ["icp_dn_ua"])


# power bench ripple
def test_ripple_is_peak_to_peak_inside_the_window():
    time = np.linspace(0, 40e-9, 4001)
    volts = 1.8 + 3e-3 * np.sin(2 * np.pi * 1e9 * time)
    volts[time < 5e-9] += 50e-3
    assert power.ripple_pp(time, volts, 10e-9, 40e-9) == pytest.approx(6e-3, rel=1e-3)


def test_ripple_refuses_an_empty_window_and_garbled_input():
    time = np.linspace(0, 40e-9, 4001)
    volts = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError):
        power.ripple_pp(time, volts, 50e-9, 60e-9)
    volts[7] = np.inf
    with pytest.raises(measure.MeasureError):
        power.ripple_pp(time, volts, 0, 40e-9)


# supplies through the package
def test_supplies_feed_both_rails_through_the_package():
    text = pll.supplies(1.8)
    assert "xpackage_a vdda_pin vdda package" in text
    assert "xpackage_d vddd_pin vddd package" in text
    assert "decap" in text
    assert "xdecap" not in pll.supplies(1.8, decap=False)


def test_top_drives_the_pump_controls():
    text = pll.top(1.8, 6, 5, {}, 1e-9)
    ports = pll.TOP_PORTS.split()
    assert "arm" in ports and "late_clr" in ports and "late" in ports and "lock" not in ports
    assert "varm arm_src 0 0" in text and "vlate_clr late_clr_src 0 0" in text


def test_nearest_band_applies_the_shift_and_breaks_ties_low():
    freqs = {4: 5.06e9, 5: 5.018e9, 6: 4.978e9}
    assert pfdcp.nearest_band(freqs) == 5
    assert pfdcp.nearest_band(freqs, 18e6) == 6
    assert pfdcp.nearest_band({5: 5.02e9, 6: 4.98e9}) == 5
    with pytest.raises(pfdcp.BenchError):
        pfdcp.nearest_band({})


def test_tuning_curve_reads_a_known_quadratic():
    points = [(0.7, 4.99e9), (0.8, 5.02e9), (0.9, 5.046e9)]
    coefficients = pfdcp.tuning_curve(points)
    assert np.polyval(coefficients, 0.8) == pytest.approx(5.02e9, rel=1e-12)
    assert np.polyval(coefficients, 0.85) == pytest.approx(5.0335e9, rel=1e-9)
