# logic bench measurements

import pathlib

import pytest

from scripts import bench_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

logic = bench_script("logic")

STAT = """
=== fujclk_ctrl ===

      971 cells
       85   $_ANDNOT_
       73   $_DFFE_PN0P_
        2   $_DLATCH_P_
        1   $dlatch
"""


@pytest.fixture
def trace():
    return logic.Trace(CASES / "logic_trace.txt", 1.8)


def test_figure_reads_one_line():
    assert logic.figure("checks = 409\nunknown_outputs = 3\n", "unknown_outputs") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 2\n"])
def test_figure_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "unknown_outputs")


def test_synthesis_counts_latches():
    assert logic.synthesis_counts(STAT) == (971, 3)
    assert logic.synthesis_counts(STAT.replace("$_DLATCH_P_", "$_DFF_P_").replace("$dlatch", "$dff")) == (971, 0)


def test_synthesis_counts_needs_a_table():
    with pytest.raises(logic.BenchError):
        logic.synthesis_counts("ABC RESULTS: 12 cells\n")


def test_edges_and_levels(trace):
    assert trace.first("lock", True) == pytest.approx(50e-9)
    assert trace.first("lock", False) == pytest.approx(150e-9)
    assert trace.first("lock", True, 60e-9) is None
    assert trace.level("lock", 100e-9) and not trace.level("lock", 40e-9)
    assert trace.always("lock", True, 52e-9, 148e-9)
    assert not trace.always("lock", True, 40e-9, 148e-9)


def test_clock_edges_counted(trace):
    # cclk rises at 12.8 ns and every 25.6 ns after, eight times inside 200 ns
    assert len(trace.edges("cclk", True)) == 8
    assert len(trace.edges("cclk", True, 100e-9)) == 4


def test_code_bit_order(trace):
    assert trace.code("band", 4, 50e-9) == 6
    assert trace.code("band", 4, 150e-9) == 9


@pytest.mark.parametrize("flip", [1, -1])
def test_held_tuning_takes_the_larger_move(trace, flip):
    # a 10 mV step up and a 30 mV step down, and the same with their signs swapped
    trace.columns[logic.FILTER_STATE] = 0.85 + flip * (trace.columns["vtune"] - 0.85)
    case = logic.Case("held")
    worst = logic.held_tuning(case, trace, 20e-9, 190e-9, "test")
    assert worst == pytest.approx(0.030, abs=1e-6)
    assert case.failures


def test_held_tuning_passes_a_small_move(trace):
    trace.columns[logic.FILTER_STATE] = trace.columns["vtune"]
    case = logic.Case("held")
    assert logic.held_tuning(case, trace, 20e-9, 100e-9, "test") == pytest.approx(0.010, abs=1e-6)
    assert not case.failures


def test_loss_times_fall_while_the_reference_is_low():
    start, back = logic.loss_times(4530, 157)
    assert start == pytest.approx(28.9978e-6, abs=1e-10)
    assert back - start == pytest.approx(157 * 6.4e-9)
    phase = (start - 1e-9) % 6.4e-9
    assert 4.3e-9 < phase < 6.3e-9


def test_trace_missing(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.Trace(tmp_path / "none.txt", 1.8)


def test_trace_garbled(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time lock\n0 0\n1e-9 high\n2e-9 1.8\n")
    with pytest.raises(logic.BenchError):
        logic.Trace(path, 1.8)


def test_trace_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time lock cclk\n0 0 0\n1e-9 1.8\n2e-9 1.8 0\n")
    with pytest.raises(logic.BenchError):
        logic.Trace(path, 1.8)


def write_trace(path, stop, events):
    """A trace on a 2 ns grid; events maps a signal to its (time, level) changes."""
    names = ["time", *events]
    rows = [" ".join(names)]
    for step in range(int(round(stop / 2e-9)) + 1):
        time = step * 2e-9
        values = []
        for changes in events.values():
            level = 0.0
            for when, value in changes:
                if time >= when:
                    level = value
            values.append(level)
        rows.append(" ".join(f"{value:.6e}" for value in [time, *values]))
    path.write_text("\n".join(rows) + "\n")
    return logic.Trace(path, 1.8)


def no_lock_trace(path, second_close):
    high, low = 1.8, 0.0
    events = {
        "lock": [], "gate_en": [], "arm": [], "cal_fail": [],
        "div_rst": [(0, high), (0.64e-6, low), (15.70e-6, high), (15.76e-6, low),
                    (second_close - 60e-9, high), (second_close, low)],
        "band0": [(0, low), (second_close - 1e-6, high)],
        "band1": [(0, high)], "band2": [(0, high)], "band3": [(0, low)],
        "hold": [(0, high), (15.76e-6, low), (second_close - 60e-9, high), (second_close, low)],
        "preset": [(0, high), (15.76e-6, low), (second_close - 60e-9, high), (second_close, low)],
    }
    return write_trace(path, second_close + 1e-6, events)


def test_no_lock_sequence_passes(tmp_path):
    # timeout of 768 and recount of 416 lclk cycles after the first close
    trace = no_lock_trace(tmp_path / "no_lock.txt", 15.76e-6 + (768 + 416) * 12.8e-9)
    case = logic.no_lock_cases(trace, {"reset_release": 100e-9})["band_cannot_lock"]
    assert not case.failures


@pytest.mark.parametrize("shift", [-3e-6, 3e-6])
def test_no_lock_sequence_early_or_late_reclose(tmp_path, shift):
    trace = no_lock_trace(tmp_path / "no_lock.txt", 15.76e-6 + (768 + 416) * 12.8e-9 + shift)
    case = logic.no_lock_cases(trace, {"reset_release": 100e-9})["band_cannot_lock"]
    assert any("second close" in message for message in case.failures)


def test_no_lock_sequence_without_recount(tmp_path):
    trace = write_trace(tmp_path / "no_lock.txt", 20e-6, {"lock": [], "gate_en": [], "arm": [], "cal_fail": [],
                                                        "div_rst": [(0, 1.8), (0.64e-6, 0.0)]})
    case = logic.no_lock_cases(trace, {"reset_release": 100e-9})["band_cannot_lock"]
    assert case.failures


@pytest.mark.parametrize("text, value", [("25.5u", 25.5e-6), ("100n", 100e-9), ("1e9", 1e9), ("4140", 4140),
                                         ("2Meg", 2e6), ("-3.5m", -3.5e-3)])
def test_number(text, value):
    assert logic.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "{vdd}", "5x"])
def test_number_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.number(text)


def test_deck_params_of_the_start_deck():
    params = logic.deck_params(ROOT / "benches" / "logic_start.sp")
    assert params["reset_release"] == pytest.approx(100e-9)
    assert params["bypass_on"] < params["bypass_off"] < params["pd_on"] < params["pd_off"]
    start, back = logic.loss_times(params["loss1_cycle"], params["loss_cycles"])
    second, _ = logic.loss_times(params["loss2_cycle"], params["loss_cycles"])
    assert back - start >= 1e-6
    assert second - back == pytest.approx(1e-6, abs=10e-9)
