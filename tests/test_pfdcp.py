"""Detector and pump bench, power ripple and the top deck"""

import pathlib

import numpy as np
import pytest

from fujclk import bench, measure
from scripts import bench_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


pfdcp = bench_script("pfdcp")
power = bench_script("power")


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


# frequency over whole divider cycles
def alternating_clock(periods, count, vdd=1.8):
    edges = np.cumsum([periods[k % 2] for k in range(count)])
    time = np.linspace(0, edges[-1] + 50e-12, 200001)
    phase = np.interp(time, np.concatenate(([0.0], edges)), np.arange(count + 1))
    return time, vdd / 2 * (1 - np.cos(2 * np.pi * phase))


def test_even_frequency_averages_alternating_periods():
    # 201 and 199 ps alternate, so the true mean is 5.0 GHz whatever the window holds
    for count in (11, 12):
        time, wave = alternating_clock((201e-12, 199e-12), count)
        assert pfdcp.even_frequency(time, wave, 0.9) == pytest.approx(5.0e9, rel=1e-5)
        swapped_time, swapped = alternating_clock((199e-12, 201e-12), count)
        assert pfdcp.even_frequency(swapped_time, swapped, 0.9) == pytest.approx(5.0e9, rel=1e-5)
    time, wave = alternating_clock((201e-12, 199e-12), 12)
    assert abs(measure.frequency(time, wave, 0.9) - 5.0e9) > 0.5e6


def test_even_frequency_refuses_a_short_or_flat_trace():
    time, wave = alternating_clock((201e-12, 199e-12), 2)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.even_frequency(time[time < 250e-12], wave[time < 250e-12], 0.9)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.even_frequency(time, np.zeros_like(time), 0.9)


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
def test_pump_currents_read_the_lock_log():
    log = (CASES / "pfdcp_lock.log").read_text()
    found = pfdcp.pump_currents(log)
    assert found == {"icp_up_ua": 199.2, "icp_dn_ua": 197.6, "mismatch_lock_pct": 0.806}


def test_pump_currents_refuse_missing_and_garbled_values():
    log = (CASES / "pfdcp_lock.log").read_text()
    with pytest.raises(pfdcp.BenchError):
        pfdcp.pump_currents(log.replace("icp_up_ua = 199.2\n", ""))
    with pytest.raises(pfdcp.BenchError):
        pfdcp.pump_currents(log.replace("icp_dn_ua = 197.6", "icp_dn_ua = "))
    with pytest.raises(pfdcp.BenchError):
        pfdcp.pump_currents(log.replace("197.6", "nan"))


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


# whole-IP deck
def test_top_deck_feeds_both_rails_through_the_package():
    top = (ROOT / "benches" / "top.sp").read_text()
    assert "xpackage_a vdda_pin vdda package" in top
    assert "xpackage_d vddd_pin vddd package" in top
    assert "xdecap vdda vssa vddd vssd decap" in (ROOT / "blocks" / "fujclk.spice").read_text()


def test_top_deck_drives_the_pump_controls():
    top = (ROOT / "benches" / "top.sp").read_text()
    assert "varm arm_src 0 0" in top and "rarm arm_src arm 1k" in top
    assert "vlate_clr late_clr_src 0 0" in top and "rlate_clr late_clr_src late_clr 1k" in top
    assert "cl_late late vssd" in top


# band choice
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


def test_predicted_band_follows_the_inverse_square_law():
    # a band 8 that reads 5.0 GHz predicts band 8, and one that is 2 % slow predicts about 2.8 codes lower
    assert pfdcp.predicted_band(pfdcp.F_TARGET) == pytest.approx(8.0)
    slow = pfdcp.F_TARGET * 0.98
    assert pfdcp.predicted_band(slow) == pytest.approx(8 + (0.98**2 - 1) / pfdcp.BAND_SLOPE)
    assert pfdcp.predicted_band(slow) == pytest.approx(5.21, abs=0.01)
    assert pfdcp.predicted_band(pfdcp.F_TARGET * 1.02) == pytest.approx(10.84, abs=0.01)


def test_predicted_band_refuses_a_garbled_frequency():
    for freq in (0.0, -5e9, float("nan")):
        with pytest.raises(pfdcp.BenchError):
            pfdcp.predicted_band(freq)


def test_band_window_centres_and_stays_inside_the_range():
    assert pfdcp.band_window(5.3) == (6, 3)
    assert pfdcp.band_window(11.6) == (13, 3)
    assert pfdcp.band_window(-2.1) == (2, 3)
    assert pfdcp.band_window(14.8) == (15, 3)
    assert pfdcp.band_window(5.3, reach=2) == (7, 5)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.band_window(float("nan"))


def test_inside_window_flags_an_inner_edge_only():
    freqs = {band: 5.0e9 + 40e6 * (7 - band) for band in range(3, 8)}
    assert pfdcp.inside_window(5, freqs)
    assert not pfdcp.inside_window(3, freqs)
    assert not pfdcp.inside_window(7, freqs)
    low_end = {band: 5.0e9 for band in range(0, 5)}
    assert pfdcp.inside_window(0, low_end) and not pfdcp.inside_window(4, low_end)
    high_end = {band: 5.0e9 for band in range(11, 16)}
    assert pfdcp.inside_window(15, high_end) and not pfdcp.inside_window(11, high_end)


# decks against the script
@pytest.mark.parametrize("deck, names", [
    ("pfdcp_osc.sp", ["mode", "band", "tail", "count", "vlock", "start", "tail_step", "band_step"]),
    ("pfdcp_tune.sp", ["band", "tail", "vtune_a", "vtune_b", "vtune_c", "start", "first", "step"]),
    ("pfdcp.sp", ["kvco", "vlock", "cvar", "fb_edge", "cycles"]),
])
def test_decks_hold_every_parameter_the_script_sets(deck, names):
    text = (ROOT / "benches" / deck).read_text()
    out = bench.set_params(text, {name: 1 for name in names})
    for name in names:
        assert f" {name}=1\n" in out
    with pytest.raises(bench.BenchError):
        bench.set_params(text, {"gain": 1})
