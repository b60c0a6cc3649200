"""Varactor bias measurements"""

import math
import pathlib

import numpy as np
import pytest

from scripts import bench_script

varbias = bench_script("varbias")
CASES = pathlib.Path(__file__).resolve().parent / "cases"


# cycle mean
def test_cycle_mean_of_offset_sine():
    time = np.linspace(0, 2e-9, 4001)
    wave = 1.2 + 0.4 * np.sin(2 * math.pi * 5e9 * time)
    edges = np.arange(1, 10) * 0.2e-9
    assert varbias.cycle_mean(time, wave, edges) == pytest.approx(1.2, abs=1e-5)


def test_cycle_mean_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(varbias.BenchError):
        varbias.cycle_mean(time, np.ones(10), [0.1e-9, 0.5e-9])
    with pytest.raises(varbias.BenchError):
        varbias.cycle_mean(time, np.ones(11), [0.5e-9])
    with pytest.raises(varbias.BenchError):
        varbias.cycle_mean(time, np.ones(11), [0.5e-9, 2e-9])


# gains from pushed pieces
def test_piece_gains_undo_the_coupling():
    gains = np.array([-19e6, -16e6, -27e6, -18e6, -47e6])
    shifts = 0.06 * np.eye(5) + 0.004 * (np.ones((5, 5)) - np.eye(5))
    deltas = shifts @ gains
    assert varbias.piece_gains(shifts, deltas) == pytest.approx(gains, rel=1e-9)
    swapped = shifts[::-1]
    assert varbias.piece_gains(swapped, swapped @ gains) == pytest.approx(gains, rel=1e-9)


def test_piece_gains_reject_bad_runs():
    with pytest.raises(varbias.BenchError):
        varbias.piece_gains(np.ones((5, 5)), np.ones(5))
    with pytest.raises(varbias.BenchError):
        varbias.piece_gains(np.eye(5), np.ones(4))
    with pytest.raises(varbias.BenchError):
        varbias.piece_gains(np.full((5, 5), np.nan), np.ones(5))


# phase noise from the two paths
def test_offset_phase_psd():
    density = varbias.offset_phase_psd(1.0, 1e6)
    assert density == pytest.approx(1e-12)
    assert 10 * math.log10(density / 2) == pytest.approx(-123.01, abs=0.01)
    assert varbias.offset_phase_psd(2.0, 1e6) == pytest.approx(4e-12)
    with pytest.raises(varbias.BenchError):
        varbias.offset_phase_psd(1.0, 0)


def test_carrier_phase_psd():
    # 5 GHz on 1.2 nH is 0.8443 pF, and 0.4 V a side gives 0.6755 pC
    charge = 0.8443e-12 * 0.8
    expected = 1e-24 / (2 * charge ** 2) / (2 * math.pi * 1e6) ** 2
    assert varbias.carrier_phase_psd(1e-12, 5e9, 0.4, 1e6) == pytest.approx(expected, rel=1e-3)
    assert varbias.carrier_phase_psd(1e-12, 5e9, 0.2, 1e6) == pytest.approx(4 * expected, rel=1e-3)
    with pytest.raises(varbias.BenchError):
        varbias.carrier_phase_psd(1e-12, 5e9, 0.0, 1e6)


# network elements in a noise plot
def test_network_part_keeps_bias_elements():
    densities = {"r.xosc.xvco.xcore.xrl1.rbody": 3e-9, "r.xosc.xvco.xcore.xrp5.rbody": 4e-9,
                 "m.xosc.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8": 1e-6, "r.xosc.xbias.xunit1.rbody": 1e-6}
    total, parts = varbias.network_part(densities)
    assert total == pytest.approx(25e-18)
    assert set(parts) == {"r.xosc.xvco.xcore.xrl1.rbody", "r.xosc.xvco.xcore.xrp5.rbody"}
    with pytest.raises(varbias.BenchError):
        varbias.network_part({"m.xosc.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8": 1.0})


def test_noise_plot_reads_resistors_and_mosfets():
    densities = varbias.noise_plot(CASES / "varbias_offset.raw", 1e6)
    assert densities == pytest.approx({"r.xosc.xvco.xcore.xrl1.rbody": 2.5e-3,
                                       "r.xosc.xvco.xcore.xrp5.rbody": 1.5e-3,
                                       "m.xosc.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8": 1.0e-3})
    total, parts = varbias.network_part(densities)
    assert total == pytest.approx(8.5e-6)
    assert len(parts) == 2


def test_noise_plot_rejects_bad_plots():
    with pytest.raises(varbias.BenchError):
        varbias.noise_plot(CASES / "varbias_offset.raw", 5e9)
    with pytest.raises(varbias.BenchError):
        varbias.noise_plot(CASES / "varbias_unbalanced.raw", 1e6)
    with pytest.raises(varbias.BenchError):
        varbias.noise_plot(CASES / "noise_plot.raw", 1e4)
    with pytest.raises(varbias.noise.NoiseError):
        varbias.noise_plot(CASES / "noise_garbled.raw", 1e6)
    with pytest.raises(varbias.noise.NoiseError):
        varbias.noise_plot(CASES / "absent.raw", 1e6)
