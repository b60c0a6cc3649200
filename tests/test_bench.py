"""Bench runner: parameters, printed figures and the environment"""

import pytest

from fujclk import bench


def test_set_params_changes_only_the_named_value():
    text = ".param band=8 tail=5\n.param vlock=0.85\nr1 a b 1k\n"
    out = bench.set_params(text, {"tail": 3, "vlock": 1.3})
    assert ".param band=8 tail=3\n" in out
    assert ".param vlock=1.3\n" in out
    assert "r1 a b 1k" in out


def test_set_params_refuses_an_unknown_name():
    with pytest.raises(bench.BenchError, match="no parameter gain"):
        bench.set_params(".param band=8\n", {"gain": 2})


def test_set_params_ignores_the_same_name_off_param_lines():
    out = bench.set_params("x1 a b band=2\n.param band=8\n", {"band": 9})
    assert "x1 a b band=2" in out and ".param band=9" in out


def test_printed_takes_the_last_value():
    log = "f_top_hz = 5.1e9\nnoise\nf_top_hz = 5.6e9\n"
    assert bench.printed(log, "f_top_hz") == pytest.approx(5.6e9)


@pytest.mark.parametrize("log", ["", "f_top_hz = failed\n", "f_top_hz = nan\n", "f_top = 5e9\n"])
def test_printed_fails_on_a_missing_or_garbled_figure(log):
    with pytest.raises(bench.BenchError):
        bench.printed(log, "f_top_hz")


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="signoff sim"):
        bench.Bench()


def test_bench_reads_the_supply_from_the_header(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.71\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt a x\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bench.Bench().vdd == pytest.approx(1.71)
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.Bench()


def test_bench_refuses_a_missing_deck(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(bench.BenchError, match="no such deck"):
        bench.Bench().run_deck("no_such_deck.sp")
