"""VCO bench measurements"""

import math
import pathlib

import numpy as np
import pytest

from fujclk import measure
from fujclk.bench import BenchError
from scripts import bench_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

vco = bench_script("vco")


def run(frequency=5.0e9, amplitude=0.4, current=4.5e-3, stop=3.0e-9, step=4e-12):
    """A settled tank: tank_p and tank_n in antiphase around 1.8 V."""
    time = np.arange(0.0, stop + step / 2, step)
    swing = amplitude * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "tank_p": 1.8 + swing, "tank_n": 1.8 - swing,
            "tail": np.full_like(time, current), "tail_top": np.full_like(time, 0.3)}


# settled window
def test_settled_keeps_only_the_last_window():
    table = run()
    keep = vco.settled(table)
    assert table["time"][keep][0] == pytest.approx(3.0e-9 - vco.MEASURE_NS * 1e-9, abs=4e-12)
    assert keep[-1] and not keep[0]


def test_settled_refuses_a_run_shorter_than_the_window():
    with pytest.raises(BenchError, match="shorter"):
        vco.settled(run(stop=0.5e-9))


# frequency, swing and current
def test_oscillation_reads_a_known_tank():
    frequency, amplitude, current = vco.oscillation(run(frequency=4.9e9, amplitude=0.43, current=4.54e-3))
    assert frequency == pytest.approx(4.9, abs=2e-4)
    assert amplitude == pytest.approx(0.43, rel=1e-3)
    assert current == pytest.approx(4.54, rel=1e-6)


def test_oscillation_reads_only_the_settled_part():
    table = run(frequency=5.0e9)
    early = table["time"] < 1.0e-9
    table["tank_p"][early] = 1.8 + 0.1 * np.sin(2 * np.pi * 2.5e9 * table["time"][early])
    table["tank_n"][early] = 3.6 - table["tank_p"][early]
    assert vco.oscillation(table)[0] == pytest.approx(5.0, abs=2e-4)


def test_oscillation_without_a_swing_gives_no_frequency():
    table = run(amplitude=0.005)
    frequency, amplitude, _ = vco.oscillation(table, need_frequency=False)
    assert math.isnan(frequency) and amplitude == pytest.approx(0.005, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        vco.oscillation(run(amplitude=0.0))


# gate oxide
def test_oxide_finds_the_worst_pair_in_either_order():
    table = run(amplitude=0.5)
    table["gate"] = np.full_like(table["time"], 1.2)
    table["body"] = np.zeros_like(table["time"])
    low = ("xlow", "tank_p", "gate", "tank_n", "0")
    high = ("xhigh", "tank_p", "tank_p", "tail_top", "body")
    for devices in ([low, high], [high, low]):
        worst, where = vco.oxide(table, devices)
        assert worst == pytest.approx(2.3, abs=1e-3)
        assert where == "xhigh Vgb"


def test_oxide_reads_gate_to_source_against_a_grounded_node():
    table = run(amplitude=0.5)
    worst, where = vco.oxide(table, [("x1", "0", "tank_p", "0", "0")])
    assert worst == pytest.approx(2.3, abs=1e-3) and where == "x1 Vgs"


def test_oxide_refuses_a_missing_node():
    with pytest.raises(BenchError, match="no trace"):
        vco.oxide(run(), [("x1", "tank_p", "nowhere", "tank_n", "0")])


# tuning curve
def test_crossing_interpolates_a_rising_curve():
    points = [(0.4, 4.90), (0.5, 4.95), (0.6, 5.03)]
    assert vco.crossing(points, 5.0) == pytest.approx(0.5625)


def test_crossing_misses_a_falling_or_short_curve():
    assert vco.crossing([(0.4, 5.1), (0.5, 4.9)], 5.0) is None
    assert vco.crossing([(0.4, 4.8), (0.5, 4.9)], 5.0) is None


def test_slopes_give_mhz_per_volt_at_the_middle():
    points = [(0.4, 4.90), (0.5, 4.93), (0.7, 4.99)]
    gains = vco.slopes(points)
    assert [v for v, _ in gains] == pytest.approx([0.45, 0.6])
    assert [k for _, k in gains] == pytest.approx([300.0, 300.0])
    assert vco.slopes([(0.4, 5.0), (0.5, 4.98)])[0][1] == pytest.approx(-200.0)


def test_slopes_refuse_a_curve_out_of_order():
    with pytest.raises(BenchError):
        vco.slopes([(0.5, 4.9), (0.4, 4.8)])


# tail trim
def test_trim_picks_the_start_and_the_last_code_under_amp_high():
    amps = {1: 0.118, 2: 0.236, 3: 0.320, 4: 0.381, 5: 0.431, 6: 0.469, 7: 0.499}
    assert vco.trim(amps) == (2, 5)


def test_trim_keeps_the_top_code_when_none_is_high():
    assert vco.trim({1: 0.16, 2: 0.30, 3: 0.44}) == (1, 3)


def test_trim_does_not_go_below_the_start():
    assert vco.trim({1: 0.10, 2: 0.50, 3: 0.60}) == (2, 2)


def test_trim_fails_without_a_start():
    with pytest.raises(BenchError, match="start-up"):
        vco.trim({1: 0.05, 2: 0.10})


# band-choice budget
def test_budget_takes_the_lowest_gain_and_both_signs_of_drift():
    spare = vco.budget([300.0, 250.0], 40.0, -30.0, 0.5)
    assert spare == pytest.approx(0.45 * 250 - 1.3 * (20 + 12.5) - 30 - 0.5)
    assert vco.budget([250.0, 300.0], 40.0, 30.0, -0.5) == pytest.approx(spare)


def test_load_margin_is_zero_at_the_coverage_and_grows_above_it():
    assert vco.load_margin(5.03) == pytest.approx(0.0, abs=1e-9)
    high = 5.357
    c_diff = 1 / ((2 * math.pi * high * 1e9) ** 2 * 1.2e-9)
    assert vco.load_margin(high) == pytest.approx(4 * c_diff * (high - 5.03) / high * 1e15)
    assert vco.load_margin(5.0) < 0


# sweep arguments
def test_spacing_reads_an_even_sweep():
    assert vco.spacing([0.5, 0.6, 0.7, 0.8]) == pytest.approx((0.5, 4, 0.1))
    assert vco.spacing([0, 15]) == (0, 2, 15)
    assert vco.spacing([7]) == (7, 1, 1)


@pytest.mark.parametrize("values", [[], [0.4, 0.5, 0.7], [1.3, 0.4], [3, 3]])
def test_spacing_refuses_an_uneven_or_empty_sweep(values):
    with pytest.raises(BenchError):
        vco.spacing(values)


def test_groups_split_codes_into_consecutive_runs():
    assert vco.groups([2, 4, 5, 7]) == [[2], [4, 5], [7]]
    assert vco.groups([7, 5, 5, 6]) == [[5, 6, 7]]


# named wrdata tables
def test_read_named_takes_columns_by_node_name():
    table = vco.read_named(CASES / "vco_probe.dat")
    assert table["time"][-1] == pytest.approx(2e-12)
    assert table["xvco.xcore.gp1"] == pytest.approx([1.0, 1.1, 1.2])
    assert table["tank_p"] == pytest.approx([1.8, 2.2, 1.4])


@pytest.mark.parametrize("text", [
    "",
    "time tank_p\n0 1.8\n",
    "time tank_p\n0 1.8\n1e-12 x\n",
    "time tank_p\n0 1.8\n1e-12\n",
    "time tank_p\n1e-12 1.8\n0 1.9\n",
    "tank_p time\n0 1.8\n1e-12 1.9\n",
    "time tank_p\n0 nan\n1e-12 1.9\n",
])
def test_read_named_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / "vco_0.dat"
    path.write_text(text)
    with pytest.raises(BenchError):
        vco.read_named(path)


def test_read_named_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        vco.read_named(tmp_path / "vco_0.dat")


def test_top_instances_match_the_deck():
    words = vco.top_instances()[0]
    assert words[0] == "xvco" and words[-1] == "vco" and len(words) == 25


def test_sweep_refuses_codes_that_skip(tmp_path):
    with pytest.raises(BenchError, match="consecutive"):
        vco.sweep(None, "shift", [5], [2, 4], [0.8], 3e-3)
