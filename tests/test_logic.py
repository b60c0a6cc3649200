# logic bench measurements

import pathlib

import numpy as np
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


def write_trace(path, stop, events, clock=()):
    """A trace on a 2 ns grid; events maps a signal to its (time, level) changes, and clock gives
    cclk as (start, stop, period) segments."""
    time = np.arange(int(round(stop / 2e-9)) + 1) * 2e-9
    columns = [time]
    for changes in events.values():
        level = np.zeros_like(time)
        for when, value in changes:
            level[time >= when - 1e-12] = value
        columns.append(level)
    names = ["time", *events]
    if clock:
        cclk = np.zeros_like(time)
        for begin, finish, period in clock:
            running = (time >= begin) & (time < finish) & (np.mod(time - begin, period) < period / 2)
            cclk[running] = 1.8
        columns.append(cclk)
        names.append("cclk")
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header=" ".join(names), comments="")
    return logic.Trace(path, 1.8)


FIRST_CLOSE = 15.76e-6
RECLOSE = FIRST_CLOSE + (768 + 416) * 12.8e-9


def no_lock_trace(path, second_close=RECLOSE, step=-1, cclk_period=14e-9, hold_in_recount=False,
                  failure=None):
    """Band 1 counted from 5 us and band 2 from 10.5 us, a close on band 2, a timeout, a recount and a
    close one band over, then a second timeout that fails the calibration."""
    high, low = 1.8, 0.0
    failure = second_close + 768 * 12.8e-9 if failure is None else failure
    recount = FIRST_CLOSE + 768 * 12.8e-9
    band = 2 + step
    hold = [(0, high), (FIRST_CLOSE, low), (second_close - 60e-9, high), (second_close, low), (failure, high)]
    if hold_in_recount:
        hold.insert(2, (recount + 1e-6, high))
    events = {
        "lock": [], "gate_en": [], "arm": [],
        "cal_fail": [(failure, high)],
        "pfd_rst": [(0, high), (FIRST_CLOSE, low), (second_close - 60e-9, high), (second_close, low),
                    (failure, high)],
        "band0": [(0, low), (5e-6, high), (10.5e-6, low), (second_close - 1e-6, high if band & 1 else low)],
        "band1": [(0, high), (5e-6, low), (10.5e-6, high), (second_close - 1e-6, high if band & 2 else low)],
        "band2": [(0, low), (second_close - 1e-6, high if band & 4 else low)],
        "band3": [(0, low)],
        "tail0": [(0, high), (failure, low)], "tail1": [(0, high), (failure, low)], "tail2": [],
        "hold": hold,
        "preset": [(0, high), (FIRST_CLOSE, low), (second_close - 60e-9, high), (second_close, low),
                   (failure, high)],
    }
    # band 1 runs at 78.43 MHz and band 2 at 78.06 MHz, nearer the 78.125 MHz target
    clock = [(5e-6, 10.5e-6, 12.75e-9), (10.5e-6, FIRST_CLOSE, 12.81e-9), (FIRST_CLOSE, failure, cclk_period)]
    return write_trace(path, failure + 0.3e-6, events, clock)


def test_no_lock_sequence_passes(tmp_path):
    # timeout of 768 and recount of 416 lclk cycles after the first close, cclk slow so one band down
    cases = logic.no_lock_cases(no_lock_trace(tmp_path / "no_lock.txt"), 0.1e-6)
    assert not cases["band_cannot_lock"].failures
    assert not cases["failure_after_close"].failures


@pytest.mark.parametrize("shift", [-3e-6, 3e-6])
def test_no_lock_sequence_early_or_late_reclose(tmp_path, shift):
    trace = no_lock_trace(tmp_path / "no_lock.txt", RECLOSE + shift)
    case = logic.no_lock_cases(trace, 0.1e-6)["band_cannot_lock"]
    assert any("second close" in message for message in case.failures)


@pytest.mark.parametrize("step, period", [(1, 14e-9), (-1, 11.5e-9), (-2, 14e-9)])
def test_no_lock_step_away_from_the_target(tmp_path, step, period):
    # a slow cclk needs a lower band code, a fast one a higher code, and one band only
    trace = no_lock_trace(tmp_path / "no_lock.txt", step=step, cclk_period=period)
    case = logic.no_lock_cases(trace, 0.1e-6)["band_cannot_lock"]
    assert any("stepped" in message for message in case.failures)


def test_no_lock_step_up_for_a_fast_oscillator(tmp_path):
    trace = no_lock_trace(tmp_path / "no_lock.txt", step=1, cclk_period=11.5e-9)
    assert not logic.no_lock_cases(trace, 0.1e-6)["band_cannot_lock"].failures


def test_no_lock_hold_during_the_recount(tmp_path):
    trace = no_lock_trace(tmp_path / "no_lock.txt", hold_in_recount=True)
    case = logic.no_lock_cases(trace, 0.1e-6)["band_cannot_lock"]
    assert any("recount" in message for message in case.failures)


def test_no_lock_failure_late(tmp_path):
    trace = no_lock_trace(tmp_path / "no_lock.txt", failure=RECLOSE + 768 * 12.8e-9 + 2e-6)
    case = logic.no_lock_cases(trace, 0.1e-6)["failure_after_close"]
    assert any("cal_fail" in message for message in case.failures)


def band_trace(path, periods, final):
    """Bands 6, 7 and 8 counted for 2 us each at the given cclk periods, then a close on band final."""
    changes = [(0, 6), (2e-6, 7), (4e-6, 8), (6e-6, final)]
    events = {f"band{bit}": [(when, 1.8 if code >> bit & 1 else 0.0) for when, code in changes] for bit in range(4)}
    clock = [(2e-6 * index, 2e-6 * (index + 1), period) for index, period in enumerate(periods)]
    return write_trace(path, 6.5e-6, events, clock)


@pytest.mark.parametrize("final, periods", [(7, (12.6e-9, 12.8e-9, 13.0e-9)), (7, (12.65e-9, 12.82e-9, 13.0e-9)),
                                            (5, (13.0e-9, 13.2e-9, 13.4e-9))])
def test_band_choice_nearest(tmp_path, final, periods):
    # band 5 was not counted: the line through bands 6 and 7 puts it 0.04 MHz from the target
    case = logic.Case("band")
    logic.band_choice(case, band_trace(tmp_path / "band.txt", periods, final), 0.0, 6.2e-6, "test")
    assert not case.failures


@pytest.mark.parametrize("final, periods", [(6, (12.6e-9, 12.8e-9, 13.0e-9)), (8, (12.6e-9, 12.8e-9, 13.0e-9)),
                                            (6, (13.0e-9, 12.8e-9, 12.6e-9)), (4, (13.0e-9, 13.2e-9, 13.4e-9))])
def test_band_choice_too_far(tmp_path, final, periods):
    # one band off in either direction, or a band the line puts two steps away
    case = logic.Case("band")
    logic.band_choice(case, band_trace(tmp_path / "band.txt", periods, final), 0.0, 6.2e-6, "test")
    assert case.failures


def test_band_choice_without_counts(tmp_path):
    case = logic.Case("band")
    trace = write_trace(tmp_path / "band.txt", 6.5e-6, {f"band{bit}": [] for bit in range(4)}, [(0, 6e-6, 12.8e-9)])
    logic.band_choice(case, trace, 0.0, 6.2e-6, "test")
    assert any("no two neighbouring bands" in message for message in case.failures)


def test_no_lock_sequence_without_recount(tmp_path):
    trace = write_trace(tmp_path / "no_lock.txt", 20e-6, {"lock": [], "gate_en": [], "arm": [], "cal_fail": [],
                                                        "pfd_rst": [(0, 1.8), (0.64e-6, 0.0)]})
    cases = logic.no_lock_cases(trace, 0.1e-6)
    assert cases["band_cannot_lock"].failures and cases["failure_after_close"].failures


def gate_trace(path, gap):
    """gate_en falls 20 ns after a write at 1 us, the tail code reaches 0 gap later."""
    events = {"gate_en": [(0, 1.8), (1.02e-6, 0.0)],
              "tail0": [(0, 1.8), (1.02e-6 + gap, 0.0)], "tail1": [(0, 1.8), (1.02e-6 + gap + 12.8e-9, 0.0)],
              "tail2": []}
    return write_trace(path, 2e-6, events)


def test_gate_off_four_cycles(tmp_path):
    case = logic.Case("gate")
    gap = logic.gate_off(case, gate_trace(tmp_path / "gate.txt", 4 * 12.8e-9), 1e-6, "test")
    assert not case.failures
    # the tail code is 0 only when its last bit falls
    assert gap == pytest.approx(5 * 12.8e-9, abs=2e-9)


@pytest.mark.parametrize("gap", [0.0, 2 * 12.8e-9])
def test_gate_off_too_soon(tmp_path, gap):
    trace = write_trace(tmp_path / "gate.txt", 2e-6, {"gate_en": [(0, 1.8), (1.02e-6, 0.0)],
                                                      "tail0": [(0, 1.8), (1.02e-6 + gap, 0.0)],
                                                      "tail1": [], "tail2": []})
    case = logic.Case("gate")
    logic.gate_off(case, trace, 1e-6, "test")
    assert case.failures


def test_gate_off_never_stops(tmp_path):
    trace = write_trace(tmp_path / "gate.txt", 2e-6, {"gate_en": [(0, 1.8), (1.02e-6, 0.0)],
                                                      "tail0": [(0, 1.8)], "tail1": [], "tail2": []})
    case = logic.Case("gate")
    assert logic.gate_off(case, trace, 1e-6, "test") is None
    assert case.failures


def close_loss_trace(path, offset, latch=120e-9, lol=True):
    """A close at 1 us, a 1 us loss offset later, a relock 2 us after the return."""
    close, start = 1e-6, 1e-6 + offset
    back = start + 1e-6
    events = {
        "pfd_rst": [(0, 1.8), (close, 0.0), (back + 30e-9, 1.8), (back + 90e-9, 0.0)],
        "div_rst": [(0, 1.8), (close, 0.0), (back + 30e-9, 1.8), (back + 90e-9, 0.0)],
        "hold": [(0, 1.8), (close + 6e-9, 0.0), (start + latch, 1.8), (back + 96e-9, 0.0)],
        "preset": [(0, 1.8), (close + 6e-9, 0.0)],
        "lock": [(back + 2e-6, 1.8)],
        "lol": [(start + latch + 12e-9, 1.8)] if lol else [],
        "band0": [(0, 1.8)], "band1": [], "band2": [(0, 1.8)], "band3": [],
        "tail0": [(0, 1.8)], "tail1": [], "tail2": [(0, 1.8)],
        logic.FILTER_STATE: [(0, 0.8), (start, 0.75)],
    }
    return write_trace(path, back + 3e-6, events), close, start, back


def test_loss_after_close_passes(tmp_path):
    trace, close, start, back = close_loss_trace(tmp_path / "loss.txt", 10e-9)
    case = logic.Case("loss")
    relock = logic.loss_after_close(case, trace, close, start, back, 10e-9, "test")
    assert not case.failures
    assert relock == pytest.approx(back + 2e-6, abs=2e-9)


@pytest.mark.parametrize("offset, intended", [(10e-9, 42e-9), (42e-9, 10e-9), (20e-9, 10e-9)])
def test_loss_after_close_wrong_offset(tmp_path, offset, intended):
    trace, close, start, back = close_loss_trace(tmp_path / "loss.txt", offset)
    case = logic.Case("loss")
    logic.loss_after_close(case, trace, close, start, back, intended, "test")
    assert any("after the close" in message for message in case.failures)


def test_loss_after_close_blind_watchdog(tmp_path):
    # nothing latched during the loss, the hold comes only with the realignment after the return
    trace, close, start, back = close_loss_trace(tmp_path / "loss.txt", 10e-9, latch=1.03e-6, lol=False)
    case = logic.Case("loss")
    logic.loss_after_close(case, trace, close, start, back, 10e-9, "test")
    assert any("hold latched" in message for message in case.failures)
    assert any("lol" in message for message in case.failures)


def test_deck_losses_read_the_phase():
    params = {"loss1_cycle": 10, "loss2_cycle": 20, "loss3_cycle": 1e9, "loss4_cycle": 2e9,
              "loss_cycles": 157, "loss_phase": 3.6e-9}
    losses = logic.deck_losses(params)
    assert losses[0][0] == pytest.approx(1e-9 + 10 * 6.4e-9 + 3.6e-9)
    assert losses[1][1] - losses[1][0] == pytest.approx(157 * 6.4e-9)
    with pytest.raises(KeyError):
        logic.deck_losses({key: value for key, value in params.items() if key != "loss_phase"})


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
    assert params["bypass_on"] < params["bypass_off"] < params["pd_on"] < params["pd_off"] < params["recal_at"]
    losses = logic.deck_losses(params)
    assert all(back - start >= 1e-6 for start, back in losses)
    assert all(earlier[1] < later[0] for earlier, later in zip(losses, losses[1:]))
    # the state register is read from the wake-up to the recalibration, which goes to address 1
    assert params["pd_off"] < params["amp_force_on"] < params["amp_force_off"] < params["recal_at"]
    assert params["clear2_at"] < params["pd_off"] + 100e-9
