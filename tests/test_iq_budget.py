"""I/Q budget arithmetic and its inputs"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import iq_budget  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PERIOD = 400e-12

CELLS = """
.subckt vco_buf in out pd vddd vssd
xs1n out in vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15
xclr1 in pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends vco_buf
.subckt qdiv ckp ckn rst i q ib qb vddd vssd
xaptp apt apz vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends qdiv
"""

DECK = f"""* test deck
.include {CASES / 'iq_models_global.spice'}
.include {CASES / 'iq_models_fet.spice'}
.param mismatch_factor=1
.include cells.spice
xbuf_p tank_p ckp pd vddd vssd vco_buf
xqdiv ckp ckn rst i q ib qb vddd vssd qdiv
"""

XS1N = "m.xbuf_p.xs1n.msky130_fd_pr__nfet_01v8"
XAPTP = "m.xqdiv.xaptp.msky130_fd_pr__pfet_01v8"


def square(time, period, delay, rise=20e-12):
    phase = np.mod(time - delay, period)
    wave = np.clip(phase / rise, 0, 1)
    wave = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / rise, 0, 1), wave)
    return VDD * wave


def write_traces(path, skew=0.0, i_late=0.0):
    time = np.arange(0, 3e-9, 1e-12)
    traces = [square(time, PERIOD / 2, 10e-12), square(time, PERIOD / 2, 110e-12 + skew),
              square(time, PERIOD, 50e-12 + i_late), square(time, PERIOD, 150e-12),
              square(time, PERIOD, 250e-12), square(time, PERIOD, 350e-12)]
    columns = []
    for trace in traces:
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))


def write_run(folder, runs=None, done=True):
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    write_traces(folder / "iq_budget_0.txt")
    write_traces(folder / "iq_budget_1.txt", skew=1e-12)
    write_traces(folder / "iq_budget_2.txt", i_late=0.5e-12)
    runs = runs or ["run 0 nominal 0 0", f"run 1 {XS1N} 0 0.01", f"run 2 {XAPTP} -0.002 0.008"]
    text = "vdd 1.8 freq 5E+09 shift 0.01\n" + "\n".join(runs) + "\n"
    (folder / iq_budget.RUNS).write_text(text + (f"done {len(runs) - 1}\n" if done else ""))
    return folder


def kit():
    text = (CASES / "iq_models_fet.spice").read_text()
    constants = iq_budget.parameter_pairs((CASES / "iq_models_global.spice").read_text())
    constants["mismatch_factor"] = "1"
    return text, constants


def budget(folder):
    return iq_budget.sensitivities(folder, (folder / "run.sp").read_text(), CELLS)


# kit mismatch law
def test_regular_nmos_carries_its_geometry_factor():
    sigma = iq_budget.kit_sigma(*kit(), "sky130_fd_pr__nfet_01v8", 1.0, 0.15)
    factor = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 + 0.965) * (0.001 * 56 / 0.15 + 0.999)
    assert sigma == pytest.approx(3.356e-3 / 0.15 ** 0.5 * factor, rel=1e-9)
    assert sigma == pytest.approx(20.41e-3, abs=0.01e-3)


def test_pmos_follows_the_plain_law():
    sigma = iq_budget.kit_sigma(*kit(), "sky130_fd_pr__pfet_01v8", 2.0, 0.15)
    assert sigma == pytest.approx(5.856e-3 / 0.3 ** 0.5, rel=1e-9)


def test_nonlinear_mismatch_fails():
    with pytest.raises(iq_budget.BudgetError, match="not linear"):
        iq_budget.kit_sigma(*kit(), "sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15)


def test_missing_matching_constant_fails():
    text, constants = kit()
    del constants["sw_mm_vth0_sky130_fd_pr__pfet_01v8"]
    with pytest.raises(iq_budget.BudgetError, match="defines no"):
        iq_budget.kit_sigma(text, constants, "sky130_fd_pr__pfet_01v8", 2.0, 0.15)


def test_unknown_device_fails():
    with pytest.raises(iq_budget.BudgetError, match="no subcircuit"):
        iq_budget.kit_sigma(*kit(), "sky130_fd_pr__pfet_01v8_hvt", 2.0, 0.15)


def test_missing_kit_file_fails(tmp_path):
    deck = DECK.replace(str(CASES / "iq_models_fet.spice"), str(tmp_path / "models_fet.spice"))
    with pytest.raises(iq_budget.BudgetError, match="no such file"):
        iq_budget.kit_files(deck)
    with pytest.raises(iq_budget.BudgetError, match="includes no"):
        iq_budget.kit_files(DECK.replace("iq_models_global.spice", "iq_globals.spice"))


# devices of the blocks
def test_sizes_from_subcircuit_parameters():
    cells = CELLS.replace(".subckt vco_buf in out pd vddd vssd",
                          ".subckt vco_buf in out pd vddd vssd wx=1.5\n.param wy={2*wx}")
    cells = cells.replace("xs1n out in vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                          "xs1n out in vssd vssd sky130_fd_pr__nfet_01v8 w={wy} l=0.15")
    found = {device["path"]: device for device in iq_budget.devices(DECK, cells)}
    assert found["xbuf_p.xs1n"]["w"] == pytest.approx(3.0)
    assert found["xqdiv.xaptp"]["w"] == pytest.approx(2.0)


def test_devices_held_off_get_no_run():
    found = {device["path"]: device for device in iq_budget.devices(DECK, CELLS)}
    assert iq_budget.is_static_off(found["xbuf_p.xclr1"])
    assert not iq_budget.is_static_off(found["xbuf_p.xs1n"])


def test_undefined_size_parameter_fails():
    cells = CELLS.replace("w=1 l=0.15", "w={wz} l=0.15", 1)
    with pytest.raises(iq_budget.BudgetError, match="wz"):
        iq_budget.devices(DECK, cells)


# sensitivities from known waveforms
def test_slopes_and_sigmas_from_known_runs(tmp_path):
    nominal, rows = budget(write_run(tmp_path / "run"))
    assert nominal == pytest.approx(np.zeros(5), abs=1e-15)
    skew, late = rows
    # 1 ps of ckn delay for 10 mV, times the 20.4 mV of a 1/0.15 nfet_01v8
    assert skew["slope"] * skew["sigma"] == pytest.approx([0, 0, 0, 0, 2.041e-12], abs=0.002e-12)
    # i later by 0.5 ps for 10 mV shortens I to Q and lengthens Qb to I
    assert late["slope"] * late["sigma"] == pytest.approx(
        [-0.5345e-12, 0, 0, 0.5345e-12, 0], abs=0.001e-12)
    assert skew["group"] == "vco_buf first stage"
    assert late["group"] == "qdiv t stage PMOS"


def test_device_without_run_fails(tmp_path):
    folder = write_run(tmp_path / "run", runs=["run 0 nominal 0 0", f"run 1 {XS1N} 0 0.01"])
    with pytest.raises(iq_budget.BudgetError, match="no run"):
        budget(folder)


def test_garbled_run_list_fails(tmp_path):
    folder = write_run(tmp_path / "run", runs=["run 0 nominal 0 0", f"run one {XS1N} 0 0.01",
                                               f"run 2 {XAPTP} 0 0.01"])
    with pytest.raises(iq_budget.BudgetError, match="unreadable"):
        budget(folder)


def test_unfinished_run_list_fails(tmp_path):
    with pytest.raises(iq_budget.BudgetError, match="unreadable"):
        budget(write_run(tmp_path / "run", done=False))


def test_missing_waveform_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "iq_budget_2.txt").unlink()
    with pytest.raises(iq_budget.measure.MeasureError, match="no such file"):
        budget(folder)


def test_missing_run_list_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / iq_budget.RUNS).unlink()
    with pytest.raises(iq_budget.BudgetError, match="no such file"):
        budget(folder)


# groups and totals
def row(group, *sigmas):
    return {"group": group, "sigma": 1.0, "slope": np.array([*sigmas, 0.0]) * 1e-12}


def test_groups_sort_largest_first_in_both_orders():
    small = row("qdiv Z stacks", 0.1, 0.1, 0.1, 0.1)
    large = [row("vco_buf predriver", 0.3, 0, 0, 0.3), row("vco_buf predriver", 0, 0.4, 0.4, 0)]
    for rows in ([small, *large], [*large, small]):
        table = iq_budget.group_table(rows)
        assert [name for name, _, _ in table] == ["vco_buf predriver", "qdiv Z stacks"]
        assert table[0][1] == 2
        assert table[0][2][:4] * 1e12 == pytest.approx([0.3, 0.4, 0.4, 0.3])


def test_root_sum_square_by_block():
    table = iq_budget.group_table([row("vco_buf first stage", 0.3, 0, 0, 0),
                                   row("qdiv u stage NMOS", 0.4, 0, 0, 0)])
    assert iq_budget.total(table)[0] * 1e12 == pytest.approx(0.5)
    assert iq_budget.total(table, "qdiv")[0] * 1e12 == pytest.approx(0.4)


def test_predicted_worst_of_one_device():
    rows = [row("qdiv t stage PMOS", 1.0, -1.0, 0, 0)]
    worst = iq_budget.predicted_worst(np.zeros(5), rows, draws=40000)
    # the median of |N(0, 1 ps)| is 0.674 ps
    assert np.median(worst) * 1e12 == pytest.approx(0.674, abs=0.02)


# mismatch samples of the qdiv bench
def write_sample(folder, number, spacings, worst):
    path = folder / f"tt_1v80_27C_sample_{number}"
    path.mkdir(parents=True)
    text = ("divider bench at 1.8 V, mismatch sample\nspacings from a quarter period: "
            + ", ".join(f"{name} {value:+.2f} ps" for name, value in zip(["i-q", "q-ib", "ib-qb", "qb-i"], spacings))
            + f"\niq_error_ps = {worst}\n")
    (path / "command.log").write_text(text)
    return path


def test_samples_read_in_number_order(tmp_path):
    write_sample(tmp_path, 10, [1.0, -1.0, 0.5, -0.5], 1.0)
    write_sample(tmp_path, 2, [-2.0, 1.0, 0.5, 0.5], 2.0)
    samples = iq_budget.read_samples(tmp_path)
    assert samples[:, 4].tolist() == [2.0, 1.0]
    assert samples[0, :4].tolist() == [-2.0, 1.0, 0.5, 0.5]


def test_short_sample_set_fails(tmp_path):
    write_sample(tmp_path, 1, [1.0, -1.0, 0.5, -0.5], 1.0)
    with pytest.raises(iq_budget.BudgetError, match="1 mismatch samples, not 20"):
        iq_budget.read_samples(tmp_path, 20)


def test_garbled_sample_fails(tmp_path):
    path = write_sample(tmp_path, 1, [1.0, -1.0, 0.5, -0.5], 1.0)
    (path / "command.log").write_text("spacings from a quarter period: i-q +1.00 ps\niq_error_ps = 1.0\n")
    with pytest.raises(iq_budget.BudgetError, match="unreadable"):
        iq_budget.read_samples(tmp_path)


def test_sample_without_figure_fails(tmp_path):
    path = write_sample(tmp_path, 1, [1.0, -1.0, 0.5, -0.5], 1.0)
    (path / "command.log").write_text("divider bench failed: ngspice failed\n")
    with pytest.raises(iq_budget.BudgetError, match="no single"):
        iq_budget.read_samples(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(iq_budget.BudgetError, match="no mismatch sample"):
        iq_budget.read_samples(tmp_path)
