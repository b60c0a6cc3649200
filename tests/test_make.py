# make targets as a new user meets them

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def make(*arguments, **environment):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env={**os.environ, **environment})


@pytest.mark.parametrize("arguments", [(), ("help",)])
def test_help_lists_the_targets_and_runs_nothing(arguments):
    result = make("-n", *arguments)
    assert result.returncode == 0
    assert "pip" not in result.stdout and "signoff sim" not in result.stdout
    result = make(*arguments)
    lines = result.stdout.splitlines()
    assert "tt_1v80_27C ss_1v71_125C ff_1v89_m40C" in lines[0]
    for target in ("loop", "vco", "test", "layout", "setup"):
        assert any(line.split()[:2] == ["make", target] for line in lines[1:]), target


@pytest.mark.parametrize("corner, message", [("", "CORNER is empty"), ("nokit_corner", "no corner nokit_corner")])
def test_an_empty_or_unknown_corner_stops_in_one_line(corner, message):
    result = make("vco", f"CORNER={corner}")
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0] and "set CORNER to one of" in lines[0]


def test_a_missing_kit_stops_in_one_line():
    result = make("vco", PDK_ROOT="/nonexistent")
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT=/nonexistent" in lines[0] and "set PDK_ROOT" in lines[0]


def test_a_known_corner_reaches_the_bench():
    result = make("-n", "vco", "CORNER=ss_1v71_125C")
    assert result.returncode == 0
    assert "signoff sim signoff/fujclk.toml vco --corner ss_1v71_125C" in result.stdout
