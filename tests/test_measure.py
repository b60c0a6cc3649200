"""Measurement tests on signals with known answers"""

import math

import numpy as np
import pytest

from fujclk import measure

PERIOD = 400e-12


def square(time, period, duty, delay=0.0, rise=20e-12):
    """Trapezoid clock from 0 to 1.8 V with linear edges."""
    phase = np.mod(time - delay, period)
    high = duty * period
    wave = np.clip(phase / rise, 0, 1)
    wave = np.where(phase > high, np.clip(1 - (phase - high) / rise, 0, 1), wave)
    return 1.8 * wave


def grid(stop, step=1e-12):
    return np.arange(0, stop, step)


# file reading
def test_load_table_reads_pairs(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 2.0\n1e-12 0.2 1e-12 2.5\n")
    table = measure.load_table(path, ["a", "b"])
    assert table["time"].tolist() == [0, 1e-12]
    assert table["a"].tolist() == [0.1, 0.2]
    assert table["b"].tolist() == [2.0, 2.5]


def test_load_table_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.load_table(tmp_path / "absent.txt", ["a"])


def test_load_table_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1\n1e-12 abc\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.load_table(path, ["a"])
    path.write_text("0 0.1 0\n1e-12 0.2 1e-12\n")
    with pytest.raises(measure.MeasureError, match="expected 2 numbers"):
        measure.load_table(path, ["a"])
    path.write_text("0 nan\n1e-12 0.2\n")
    with pytest.raises(measure.MeasureError, match="nan"):
        measure.load_table(path, ["a"])
    path.write_text("1e-12 0.1\n0 0.2\n")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.load_table(path, ["a"])


# edges, frequency, amplitude
def test_frequency_of_sine():
    time = grid(4e-9, 0.5e-12)
    wave = 1.8 + 0.3 * np.sin(2 * math.pi * 5.0e9 * time)
    assert measure.frequency(time, wave, 1.8) == pytest.approx(5.0e9, rel=1e-4)
    assert measure.frequency(time, wave, 1.8, cycles=5) == pytest.approx(5.0e9, rel=1e-4)
    assert measure.amplitude(time, wave) == pytest.approx(0.3, rel=1e-3)


def test_rise_and_fall_differ():
    time = grid(4e-9)
    wave = square(time, PERIOD, 0.3, delay=50e-12)
    rises = measure.crossings(time, wave, 0.9, "rise")
    falls = measure.crossings(time, wave, 0.9, "fall")
    assert rises[0] == pytest.approx(60e-12, abs=0.5e-12)
    assert falls[0] == pytest.approx(50e-12 + 0.3 * PERIOD + 10e-12, abs=0.5e-12)
    assert measure.duty_cycle(time, wave, 0.9) == pytest.approx(0.3, abs=1e-3)


def test_crossings_refuses_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_needs_whole_periods():
    time = grid(0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, square(time, PERIOD, 0.5), 0.9)


def test_pulse_widths_find_a_runt():
    time = grid(3e-9)
    wave = square(time, PERIOD, 0.5)
    wave[(time > 1.48e-9) & (time < 1.53e-9)] = 1.8
    widths = measure.pulse_widths(time, wave, 0.9)
    assert widths.min() == pytest.approx(50e-12, abs=2e-12)
    assert np.median(widths) == pytest.approx(200e-12, abs=1e-12)


# phase error sign
def test_phase_error_sign():
    fb = np.arange(10) * 6.4e-9
    assert measure.phase_errors(fb + 300e-12, fb) == pytest.approx(np.full(10, 300e-12))
    assert measure.phase_errors(fb - 300e-12, fb)[1:] == pytest.approx(np.full(9, -300e-12))


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1.0])


# four-phase spacing by label
def phase_edges(offsets):
    base = np.arange(8) * PERIOD + 1e-9
    return {label: base + offset for label, offset in offsets.items()}


def test_spacing_of_ideal_quadrature():
    edges = phase_edges({"i": 0, "q": 100e-12, "ib": 200e-12, "qb": 300e-12})
    assert measure.spacing_error(edges, PERIOD) == pytest.approx(0, abs=1e-15)


def test_spacing_picks_worst_in_both_orders():
    first = phase_edges({"i": 0, "q": 101e-12, "ib": 200e-12, "qb": 303e-12})
    second = phase_edges({"i": 0, "q": 103e-12, "ib": 200e-12, "qb": 301e-12})
    assert measure.spacing_error(first, PERIOD) == pytest.approx(3e-12, abs=1e-15)
    assert measure.spacing_error(second, PERIOD) == pytest.approx(3e-12, abs=1e-15)


def test_spacing_fails_when_q_leads_i():
    # every spacing is still a quarter period, but Q comes a quarter before I
    edges = phase_edges({"i": 0, "q": -100e-12, "ib": 200e-12, "qb": 100e-12})
    assert measure.spacing_error(edges, PERIOD) >= PERIOD / 4


def test_spacing_needs_every_phase():
    with pytest.raises(measure.MeasureError, match="qb"):
        measure.spacing_error(phase_edges({"i": 0, "q": 1e-10, "ib": 2e-10}), PERIOD)


def test_spacing_errors_carry_their_sign_in_both_orders():
    late = phase_edges({"i": 0, "q": 102e-12, "ib": 200e-12, "qb": 300e-12})
    early = phase_edges({"i": 0, "q": 98e-12, "ib": 200e-12, "qb": 300e-12})
    assert measure.spacing_errors(late, PERIOD) == pytest.approx([2e-12, -2e-12, 0, 0], abs=1e-15)
    assert measure.spacing_errors(early, PERIOD) == pytest.approx([-2e-12, 2e-12, 0, 0], abs=1e-15)


def test_spacing_errors_follow_a_late_last_phase():
    edges = phase_edges({"i": 0, "q": 100e-12, "ib": 200e-12, "qb": 304e-12})
    assert measure.spacing_errors(edges, PERIOD) == pytest.approx([0, 0, 4e-12, -4e-12], abs=1e-15)


@pytest.mark.parametrize("period", [0.0, -PERIOD, float("nan")])
def test_spacing_errors_refuse_a_bad_period(period):
    with pytest.raises(measure.MeasureError, match="period"):
        measure.spacing_errors(phase_edges({"i": 0, "q": 1e-10, "ib": 2e-10, "qb": 3e-10}), period)


def test_spacing_errors_refuse_a_garbled_edge():
    edges = phase_edges({"i": 0, "q": 1e-10, "ib": 2e-10, "qb": 3e-10})
    edges["ib"][3] = float("nan")
    with pytest.raises(measure.MeasureError, match="ib"):
        measure.spacing_errors(edges, PERIOD)
    with pytest.raises(measure.MeasureError, match="no edges"):
        measure.spacing_errors({**edges, "q": []}, PERIOD)


# band overlap, codes in order of falling frequency
def test_overlap_of_known_bands():
    bands = [(4.80, 4.95), (4.70, 4.85), (4.60, 4.75)]
    assert measure.band_overlap_pct(bands) == pytest.approx(50.0)


def test_overlap_picks_worst_in_both_orders():
    narrow_first = [(4.80, 4.95), (4.70, 4.82), (4.60, 4.75)]
    narrow_last = [(4.80, 4.95), (4.70, 4.85), (4.60, 4.72)]
    assert measure.band_overlap_pct(narrow_first) == pytest.approx(20.0)
    assert measure.band_overlap_pct(narrow_last) == pytest.approx(20.0)


def test_overlap_gap_is_negative():
    assert measure.band_overlap_pct([(4.7, 4.8), (4.6, 4.65)]) == pytest.approx(-50.0)


def test_overlap_refuses_codes_out_of_order():
    # the same sixteen frequencies, with the bit weights of the lowest and highest bit swapped
    nominal = [(5.3 - 0.04 * code, 5.5 - 0.04 * code) for code in range(16)]
    swapped = [nominal[(code & 6) | (code >> 3 & 1) | (code << 3 & 8)] for code in range(16)]
    assert measure.band_overlap_pct(nominal) == pytest.approx(400.0)
    assert measure.band_overlap_pct(swapped) == -100.0


def test_overlap_needs_two_bands():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([(4.6, 4.7)])


def test_emit_refuses_nan(capsys):
    measure.emit("kvco_mhz_v", 123.4)
    assert capsys.readouterr().out == "kvco_mhz_v = 123.4\n"
    with pytest.raises(measure.MeasureError):
        measure.emit("kvco_mhz_v", float("nan"))


# spacing over the lanes
def test_worst_spacing_over_lanes_in_both_orders():
    good = phase_edges({"i": 0, "q": 100e-12, "ib": 200e-12, "qb": 300e-12})
    skewed = phase_edges({"i": 0, "q": 102e-12, "ib": 200e-12, "qb": 300e-12})
    assert measure.worst_spacing_error([good, skewed], PERIOD) == pytest.approx(2e-12, abs=1e-15)
    assert measure.worst_spacing_error([skewed, good], PERIOD) == pytest.approx(2e-12, abs=1e-15)


def test_worst_spacing_needs_a_lane():
    with pytest.raises(measure.MeasureError):
        measure.worst_spacing_error([], PERIOD)


# divider toggling and margin
def test_toggles_at_the_right_period():
    time = grid(4e-9)
    wave = square(time, PERIOD, 0.5)
    assert measure.toggles(time, wave, PERIOD, 1.8)
    assert not measure.toggles(time, wave, 2 * PERIOD, 1.8)
    assert not measure.toggles(time, wave, PERIOD / 2, 1.8)


def test_toggles_rejects_a_runt_and_a_stuck_wave():
    time = grid(4e-9)
    wave = square(time, PERIOD, 0.5)
    runt = wave.copy()
    runt[(time > 1.48e-9) & (time < 1.53e-9)] = 1.8
    assert not measure.toggles(time, runt, PERIOD, 1.8)
    assert not measure.toggles(time, 0.6 + 0.4 * wave / 1.8, PERIOD, 1.8)
    assert not measure.toggles(time, np.full(time.size, 1.8), PERIOD, 1.8)


def test_toggles_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.toggles([0, 1e-12, 2e-12], [0, 1.8], PERIOD, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.toggles([0, 1e-12], [0, 1.8], -PERIOD, 1.8)


def test_margin_stops_at_the_first_failure_in_any_order():
    results = [(1.0, True), (1.1, True), (1.2, False), (1.3, True)]
    assert measure.margin_ratio(results) == 1.1
    assert measure.margin_ratio(list(reversed(results))) == 1.1
    assert measure.margin_ratio([(1.0, True), (1.4, True)]) == 1.4


def test_margin_fails_without_a_passing_ratio():
    with pytest.raises(measure.MeasureError, match="already fails"):
        measure.margin_ratio([(0.9, False), (1.0, True)])
    with pytest.raises(measure.MeasureError):
        measure.margin_ratio([])


# clock skew between ckp and ckn
CLOCK = 200e-12


@pytest.mark.parametrize("offset", [1.5e-12, -1.5e-12])
def test_clock_skew_reads_its_sign(offset):
    time = np.arange(0, 2e-9, 0.5e-12)
    ckp = square(time, CLOCK, 0.5)
    ckn = square(time, CLOCK, 0.5, delay=CLOCK / 2 + offset)
    assert measure.clock_skew(time, ckp, ckn, 0.9, CLOCK) == pytest.approx(offset, abs=0.05e-12)


def test_clock_skew_ignores_duty():
    time = np.arange(0, 2e-9, 0.5e-12)
    ckp = square(time, CLOCK, 0.45)
    ckn = square(time, CLOCK, 0.55, delay=CLOCK / 2)
    assert measure.clock_skew(time, ckp, ckn, 0.9, CLOCK) == pytest.approx(0.0, abs=0.05e-12)


def test_clock_skew_refuses_clocks_in_phase():
    time = np.arange(0, 2e-9, 0.5e-12)
    ckp = square(time, CLOCK, 0.5)
    with pytest.raises(measure.MeasureError, match="half a period"):
        measure.clock_skew(time, ckp, ckp, 0.9, CLOCK)


def test_clock_skew_refuses_a_stopped_clock_or_bad_period():
    time = np.arange(0, 2e-9, 0.5e-12)
    ckp = square(time, CLOCK, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.clock_skew(time, ckp, np.zeros(time.size), 0.9, CLOCK)
    with pytest.raises(measure.MeasureError):
        measure.clock_skew(time, ckp, ckp, 0.9, 0.0)
