"""Noise arithmetic"""

import math
import pathlib
import sys

import numpy as np
import pytest

from fujclk import noise
from fujclk.bench import BenchError
from fujclk.loop import Loop

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import plot_noise  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PHASES = 2 * np.pi * np.arange(24) / 24


# white noise through a known ISF
def test_white_source_through_cosine_isf():
    isf = 1e12 * np.cos(PHASES)
    harmonic = np.full((24, 8), 1e-22)
    density = noise.phase_psd(isf, harmonic, [1e6])
    # rms of the ISF squared is 1e24 / 2
    expected = 1e24 / 2 * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert density[0] == pytest.approx(expected, rel=1e-9)
    assert noise.dbc(density)[0] == pytest.approx(-121.98, abs=0.01)


def test_each_harmonic_folds_its_own_band():
    isf = 1e12 * np.cos(2 * PHASES)
    at_second = np.zeros((24, 4))
    at_second[:, 1] = 1e-22
    at_first = np.zeros((24, 4))
    at_first[:, 0] = 1e-22
    expected = 1e24 / 2 * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert noise.phase_psd(isf, at_second, [1e6])[0] == pytest.approx(expected, rel=1e-9)
    assert noise.phase_psd(isf, at_first, [1e6])[0] == pytest.approx(0, abs=1e-30)


def test_flicker_rides_on_dc_part():
    offsets = np.array([1e4, 1e6])
    baseband = np.tile(1e-18 / offsets, (24, 1))
    harmonic = np.zeros((24, 8))
    density = noise.phase_psd(1e12 * np.cos(PHASES), harmonic, offsets, baseband, dc=2e11)
    expected = (2e11) ** 2 * 1e-18 / offsets / (2 * np.pi * offsets) ** 2
    assert density == pytest.approx(expected, rel=1e-9)
    assert noise.phase_psd(1e12 * np.cos(PHASES), harmonic, offsets, baseband, dc=0.0) == \
        pytest.approx([0, 0], abs=1e-30)


def test_phase_psd_rejects_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(np.ones(24), np.ones((24, 8)), [1e6], np.ones((24, 2)), 1.0)
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(np.ones(24), -np.ones((24, 8)), [1e6])
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(np.ones(24), np.full((24, 8), np.nan), [1e6])
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(np.ones(24), np.ones((24, 12)), [1e6])
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(np.ones(24), np.ones((23, 8)), [1e6])


# sensitivity from kicks
def synthetic_edges(steps, kick_phases, period=200e-12, cycles=120, drift=2e-4):
    """Rising zeros of a slowly drifting oscillator, quiet and jumping at each kick."""
    count = np.arange(cycles, dtype=float)
    quiet = count * period * (1 + drift * count / cycles)
    kicked = quiet.copy()
    kicks = []
    for index, (step, phase) in enumerate(zip(steps, kick_phases)):
        cycle = 6 + 5 * index
        kicks.append(quiet[cycle] + phase / (2 * np.pi) * period)
        kicked[cycle + 1:] -= step / (2 * np.pi) * period
    return kicked, quiet, np.array(kicks)


def test_kick_response_recovers_steps():
    kick_phases = np.linspace(0.2, 6.0, 20)
    steps = 0.01 * np.cos(kick_phases) + 0.002
    kicked, quiet, kicks = synthetic_edges(steps, kick_phases)
    phases, found, period = noise.kick_response(kicked, quiet, kicks)
    assert period == pytest.approx(200e-12, rel=1e-3)
    assert phases == pytest.approx(kick_phases, abs=2e-3)
    assert found == pytest.approx(steps, abs=1e-5)


def test_earlier_edges_are_a_phase_advance():
    kick_phases = np.full(20, 1.0)
    kicked, quiet, kicks = synthetic_edges(np.full(20, 0.02), kick_phases)
    assert noise.kick_response(kicked, quiet, kicks)[1] == pytest.approx(np.full(20, 0.02), rel=1e-3)
    kicked, quiet, kicks = synthetic_edges(np.full(20, -0.02), kick_phases)
    assert noise.kick_response(kicked, quiet, kicks)[1] == pytest.approx(np.full(20, -0.02), rel=1e-3)


def test_kick_across_an_edge_counts_in_its_own_window():
    # each kick starts 2 ps before a rising zero and is centred 1.5 ps after it, so it moves that edge
    quiet = np.arange(120) * 200e-12
    kicked = quiet.copy()
    kicks = []
    for index, step in enumerate([0.02, -0.01, 0.015]):
        cycle = 10 + 20 * index
        kicks.append(quiet[cycle] + 1.5e-12)
        kicked[cycle:] -= step / (2 * np.pi) * 200e-12
    phases, steps, _ = noise.kick_response(kicked, quiet, kicks, lead=3.5e-12)
    assert steps == pytest.approx([0.02, -0.01, 0.015], rel=1e-6)
    assert phases == pytest.approx(np.full(3, 2 * np.pi * 201.5 / 200 - 2 * np.pi), abs=1e-9)
    # read from the kicks' centres, each window takes the next kick's step
    assert noise.kick_response(kicked, quiet, kicks)[1] == pytest.approx([-0.01, 0.015, 0], abs=1e-9)


def test_kick_response_rejects_bad_runs():
    kicked, quiet, kicks = synthetic_edges(np.zeros(20), np.full(20, 1.0))
    with pytest.raises(noise.NoiseError):
        noise.kick_response(kicked[:50], quiet[:50], kicks)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(kicked - 80e-12, quiet, kicks)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(kicked, quiet, kicks[:2])


def test_fourier_fit_and_value():
    phases = np.linspace(0, 2 * np.pi, 30, endpoint=False) + 0.1
    values = 1 + 2 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    coefficients = noise.fourier_fit(phases, values, 3)
    assert coefficients == pytest.approx([1, 2, 0, 0, -0.5, 0, 0], abs=1e-9)
    assert noise.fourier_value(coefficients, [0.0, np.pi / 4]) == pytest.approx([3, 1 + math.sqrt(2) - 0.5])
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phases[:5], values[:5], 3)


def test_odd_fit_drops_even_terms():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False) + 0.2
    values = 0.3 + 2 * np.cos(phases) + np.sin(2 * phases) - 0.4 * np.cos(3 * phases)
    coefficients = noise.fourier_fit(phases, values, 3, odd=True)
    assert coefficients == pytest.approx([0, 2, 0, 0, 0, -0.4, 0], abs=1e-9)


# tail push
def test_push_sensitivity_reads_the_step_over_the_push():
    quiet = np.arange(60) * 200e-12
    kicked = quiet.copy()
    kicked[21:] -= 0.01 / (2 * np.pi) * 200e-12
    found = noise.push_sensitivity(kicked, quiet, push=10.5 * 200e-12, first=30.5 * 200e-12, charge=1e-13)
    assert found == pytest.approx(0.01 / 1e-13, rel=1e-6)
    later = kicked.copy()
    later[21:] += 0.02 / (2 * np.pi) * 200e-12
    assert noise.push_sensitivity(later, quiet, 10.5 * 200e-12, 30.5 * 200e-12, 1e-13) == \
        pytest.approx(-0.01 / 1e-13, rel=1e-6)


def test_push_sensitivity_rejects_short_runs():
    quiet = np.arange(60) * 200e-12
    with pytest.raises(noise.NoiseError):
        noise.push_sensitivity(quiet, quiet, 10.5 * 200e-12, 12.5 * 200e-12, 1e-13)
    with pytest.raises(noise.NoiseError):
        noise.push_sensitivity(quiet[:5], quiet[:5], 1.5 * 200e-12, 4.5 * 200e-12, 1e-13)
    with pytest.raises(noise.NoiseError):
        noise.push_sensitivity(quiet, quiet, 10.5 * 200e-12, 30.5 * 200e-12, 0.0)


# tuning fit
def test_tuning_slope_of_a_known_curve():
    def curve(volts):
        return 5.0 + 0.276 * (volts - 0.8) + 0.05 * (volts - 0.8) ** 2
    points = [(0.8, curve(0.8)), (0.7, curve(0.7)), (0.9, curve(0.9))]
    assert noise.tuning_slope(points, 0.8) == pytest.approx(276e6, rel=1e-9)
    assert noise.tuning_slope(points[::-1], 0.8) == pytest.approx(276e6, rel=1e-9)
    assert noise.tuning_slope(points, 0.7) == pytest.approx(266e6, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.tuning_slope([(0.8, 5.0), (0.8, 5.0), (0.9, 5.1)], 0.8)
    with pytest.raises(noise.NoiseError):
        noise.tuning_slope([(0.8, 5.0), (0.7, float("nan")), (0.9, 5.1)], 0.8)


def test_choice_picks_each_point():
    text = noise.choice([1.5, -0.25, 2e-3])
    assert text == "{1.5*(point==0)+-0.25*(point==1)+0.002*(point==2)}"
    for point, value in enumerate([1.5, -0.25, 2e-3]):
        assert eval(text.strip("{}").replace("point", str(point))) == pytest.approx(value)
    with pytest.raises(noise.NoiseError):
        noise.choice([])
    with pytest.raises(noise.NoiseError):
        noise.choice([1.0, float("nan")])


def test_selector_lists_each_point_in_order():
    assert noise.selector([1.5, -0.25, 2e-3]) == "pwl(v(select), 0, 1.5, 1, -0.25, 2, 0.002)"
    assert noise.selector([0.7]) == "pwl(v(select), 0, 0.7, 1, 0.7)"
    assert noise.selector(np.arange(3) == 1) == "pwl(v(select), 0, 0, 1, 1, 2, 0)"
    with pytest.raises(noise.NoiseError):
        noise.selector([])
    with pytest.raises(noise.NoiseError):
        noise.selector([1.0, float("nan")])


# integration
def test_flat_spectrum_jitter():
    frequencies = np.array([1e3, 1e8])
    density = np.full(2, 2e-10)  # L = -100 dBc/Hz
    assert noise.dbc(density) == pytest.approx([-100, -100])
    jitter = noise.jitter_s(frequencies, density, 5e9, 1e4, 40e6)
    assert jitter == pytest.approx(math.sqrt(2e-10 * (40e6 - 1e4)) / (2 * math.pi * 5e9), rel=1e-9)
    assert jitter * 1e12 == pytest.approx(2.8465, abs=1e-3)


def test_power_law_integration():
    frequencies = np.array([1e3, 1e5, 1e7])
    assert noise.integrate(frequencies, 1e-2 / frequencies ** 2, 1e4, 1e6) == pytest.approx(1e-2 * (1e-4 - 1e-6))
    assert noise.integrate(frequencies, 1e-6 / frequencies, 1e4, 1e6) == pytest.approx(1e-6 * math.log(100))


def test_integration_rejects_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.integrate([1e3, 1e5], [1e-10, 0], 1e3, 1e5)
    with pytest.raises(noise.NoiseError):
        noise.integrate([1e5, 1e3], [1e-10, 1e-10], 1e3, 1e5)
    with pytest.raises(noise.NoiseError):
        noise.integrate([1e3, 1e5], [1e-10, 1e-10], 1e2, 1e5)
    with pytest.raises(noise.NoiseError):
        noise.jitter_s([1e3, 1e5], [1e-10, 1e-10], 0, 1e3, 1e5)


# loop
def test_locked_transfers_at_the_extremes():
    loop = Loop(200e-6, 276e6, 8.27e3, 52.2e-12, 1.5e-12)
    result = noise.locked(loop, [1e3, 1e9], {"osc": ("vco", 1e-10), "ref": ("reference", 1e-14)})
    # the loop passes the reference times N inside its band and the oscillator outside it
    assert result["ref"][0] == pytest.approx(32 ** 2 * 1e-14, rel=1e-3)
    assert result["osc"][1] == pytest.approx(1e-10, rel=1e-3)
    assert result["osc"][0] < 1e-16
    with pytest.raises(noise.NoiseError):
        noise.locked(loop, [1e3], {"x": ("divider", 1.0)})
    with pytest.raises(noise.NoiseError):
        noise.locked(loop, [1e3], {"x": ("pump", -1.0)})


def test_shares_in_both_orders():
    assert noise.shares({"a": 3.0, "b": 1.0}) == pytest.approx({"a": 75.0, "b": 25.0})
    assert noise.shares({"b": 1.0, "a": 3.0}) == pytest.approx({"a": 75.0, "b": 25.0})
    with pytest.raises(noise.NoiseError):
        noise.shares({"a": 0.0})


def test_windowed_pump_noise():
    frequencies = np.array([1e4, 1e6, 1e8])
    white = np.full(3, 1e-22)
    assert noise.windowed(frequencies, white, 0.05, [1e5]) == pytest.approx([0.05 * 1e-22])
    flicker = np.array([1e-18 + 1e-22, 1e-20 + 1e-22, 1e-22])
    assert noise.windowed(frequencies, flicker, 0.05, [1e4])[0] == pytest.approx(0.05 * 1e-22 + 0.0025 * 1e-18,
                                                                                    rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.windowed(frequencies, white, 0.0, [1e5])
    with pytest.raises(noise.NoiseError):
        noise.windowed(frequencies[::-1], white, 0.05, [1e5])


def test_edge_jitter_to_phase():
    # 1 ps at 156.25 MHz spread over half the rate
    assert noise.edge_phase_psd(1e-12, 156.25e6) == pytest.approx(1.2337e-14, rel=1e-4)
    with pytest.raises(noise.NoiseError):
        noise.edge_phase_psd(-1e-12, 156.25e6)


def test_thermal_noise():
    assert noise.thermal(1e3, 300) == pytest.approx(1.6568e-17, rel=1e-4)


# ngspice raw files
def test_read_ascii_noise_plot():
    table = noise.read_raw(CASES / "noise_plot.raw")
    assert table["frequency"] == pytest.approx([1e4, 1e5, 1e6, 1e7, 1e8])
    densities = noise.device_densities(table)
    assert set(densities) == {"m.xm1.msky130_fd_pr__nfet_01v8", "r.xr1.rbody", "r.xr1.rhead"}
    mosfet = densities["m.xm1.msky130_fd_pr__nfet_01v8"]
    assert mosfet == pytest.approx(np.abs(table["onoise.m.xm1.msky130_fd_pr__nfet_01v8"]))

    # flicker falls by 10 a decade in power, so the MOSFET's share falls with frequency
    assert mosfet[0] > 3 * mosfet[2]
    total = sum(density ** 2 for density in densities.values())
    assert total == pytest.approx(np.abs(table["onoise_spectrum"]) ** 2, rel=1e-3)


def test_devices_that_miss_the_spectrum_fail():
    table = noise.read_raw(CASES / "noise_plot.raw")

    # drop the MOSFET and its parts, as a reader of one name form would
    resistors = {name: values for name, values in table.items() if not name.startswith("onoise.m.")}
    with pytest.raises(noise.NoiseError, match="onoise_spectrum squared"):
        noise.device_densities(resistors)

    # double one device
    doubled = dict(table)
    doubled["onoise_r.xr1.rbody"] = doubled["onoise_r.xr1.rbody"] * 1e3
    with pytest.raises(noise.NoiseError, match="onoise_spectrum squared"):
        noise.device_densities(doubled)
    with pytest.raises(noise.NoiseError):
        noise.device_densities({name: values for name, values in table.items() if name != "onoise_spectrum"})


def test_both_name_forms_count():
    frequency = np.array([1e6])
    table = {"frequency": frequency, "onoise.m.x1.m1": np.array([3.0]), "onoise.m.x1.m1.id": np.array([2.0]),
             "onoise.m.x1.m1.1overf": np.array([2.2]), "onoise_r.x1.r2": np.array([4.0]),
             "onoise_r.x1.r2_thermal": np.array([4.0]), "onoise_spectrum": np.array([5.0])}
    assert noise.device_densities(table) == {"m.x1.m1": pytest.approx([3.0]), "r.x1.r2": pytest.approx([4.0])}
    table["onoise_spectrum"] = np.array([5.02])
    assert noise.device_densities(table)
    table["onoise_spectrum"] = np.array([5.05])
    with pytest.raises(noise.NoiseError):
        noise.device_densities(table)


def test_read_binary_transient(tmp_path):
    path = tmp_path / "wave.raw"
    header = ("Title: t\nDate: now\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    values = np.array([[0.0, 1.0], [1e-9, 2.0], [2e-9, -1.0]], dtype="<f8")
    path.write_bytes(header.encode() + values.tobytes())
    table = noise.read_raw(path)
    assert table["v(a)"] == pytest.approx([1.0, 2.0, -1.0])
    path.write_bytes(header.encode() + values.tobytes()[:40])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_read_raw_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text((CASES / "noise_plot.raw").read_text().replace("e-08", "e-0x", 1))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(garbled)
    text = tmp_path / "plain.txt"
    text.write_text("1 2 3\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(text)
    with pytest.raises(noise.NoiseError):
        noise.device_densities({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


# plot table
def test_plot_table_read_and_rejected(tmp_path):
    good = tmp_path / "phase_noise.csv"
    good.write_text("offset_hz,osc_dbc,total_dbc\n1e4,-150,-100\n1e6,-120,-110\n")
    offsets, columns = plot_noise.read(good)
    assert offsets == [1e4, 1e6]
    assert columns["total_dbc"] == [-100, -110]
    bad = tmp_path / "bad.csv"
    bad.write_text("offset_hz,osc_dbc,total_dbc\n1e4,-150,x\n1e6,-120,-110\n")
    with pytest.raises(ValueError):
        plot_noise.read(bad)
    with pytest.raises(ValueError):
        plot_noise.read(tmp_path / "absent.csv")


# bias node sensitivities from overlapping pushes
def pushed_run(sensitivities, period=200e-12, cycles=60, steps=40):
    """Quiet and pushed rising zeros, and each node's voltage in both copies, for known sensitivities."""
    time = np.arange(cycles * steps + 1) * period / steps
    changes = {
        "gate": np.clip((time - 2e-9) / 2e-9, 0, 1) * 0.02,
        "rail": np.where(time > 4e-9, 0.01 * np.exp(-(time - 4e-9) / 0.3e-9), 0.0),
        "tap": np.where(time > 6e-9, 0.015, 0.0),
    }
    deviation = sum(sensitivities[node] * changes[node] for node in changes)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(np.diff(time) * (deviation[1:] + deviation[:-1]) / 2)])
    quiet = np.arange(cycles) * period
    pushed = quiet - np.interp(quiet, time, phase) / (2 * np.pi) * period

    # each node also carries the carrier at its own copy's phase
    swing = 0.3 * np.sin(2 * np.pi * time / period)
    shifted = 0.3 * np.sin(2 * np.pi * time / period + phase)
    waves = {node: (0.7 + shifted + change, 0.7 + swing) for node, change in changes.items()}
    return time, pushed, quiet, waves


def test_bias_sensitivity_separates_overlapping_pushes():
    known = {"gate": 30e6, "rail": -80e6, "tap": 5e6}
    time, pushed, quiet, waves = pushed_run(known)
    found, residual = noise.bias_sensitivity(time, pushed, quiet, waves, 1.5e-9)
    for node, value in known.items():
        assert found[node] == pytest.approx(value, rel=0.02)
    assert residual < 1e-4

    # earlier edges are a rise in frequency, so a change of sign must show
    flipped = {node: -value for node, value in known.items()}
    time, pushed, quiet, waves = pushed_run(flipped)
    found, _ = noise.bias_sensitivity(time, pushed, quiet, waves, 1.5e-9)
    assert found["rail"] == pytest.approx(80e6, rel=0.02)


def test_bias_sensitivity_rejects_bad_runs():
    time, pushed, quiet, waves = pushed_run({"gate": 30e6, "rail": -80e6, "tap": 5e6})
    with pytest.raises(noise.NoiseError):
        noise.bias_sensitivity(time, pushed, quiet, waves, 11.5e-9)
    with pytest.raises(noise.NoiseError):
        noise.bias_sensitivity(time, pushed, quiet, {**waves, "copy": waves["tap"]}, 1.5e-9)
    with pytest.raises(noise.NoiseError):
        noise.bias_sensitivity(time, pushed, quiet, {"gate": (waves["gate"][0][:-5], waves["gate"][1])}, 1.5e-9)
    with pytest.raises(noise.NoiseError):
        noise.bias_sensitivity(time, pushed - 120e-12, quiet, waves, 1.5e-9)
    with pytest.raises(noise.NoiseError):
        noise.bias_sensitivity(time, pushed, quiet, {}, 1.5e-9)


def test_baseband_frequency_noise_to_phase():
    offsets = np.array([1e4, 1e6])

    # 1 Hz/rtHz of frequency noise is 1/f^2 rad^2/Hz, so L(1 MHz) is -123 dBc/Hz
    density = noise.baseband_phase_psd(np.ones((12, 2)), offsets)
    assert density == pytest.approx(1 / offsets ** 2)
    assert noise.dbc(density[1]) == pytest.approx(-120 - 3.0103, abs=1e-3)

    # one source's amplitudes add over the cycle before they are squared
    amplitudes = np.zeros((4, 2))
    amplitudes[0] = 4.0
    assert noise.baseband_phase_psd(amplitudes, offsets) == pytest.approx(1 / offsets ** 2)
    with pytest.raises(noise.NoiseError):
        noise.baseband_phase_psd(np.ones((12, 3)), offsets)
    with pytest.raises(noise.NoiseError):
        noise.baseband_phase_psd(-np.ones((12, 2)), offsets)


def test_figure_of_merit():
    # -117.59 dBc/Hz at 1 MHz from 5.0 GHz at 9 mW
    density = 2 * 10 ** (-117.59 / 10)
    assert noise.figure_of_merit(density, 5e9, 1e6, 9e-3) == pytest.approx(117.59 + 73.979 - 9.542, abs=1e-3)
    assert noise.figure_of_merit(density, 5e9, 1e6, 4.5e-3) > noise.figure_of_merit(density, 5e9, 1e6, 9e-3)
    with pytest.raises(noise.NoiseError):
        noise.figure_of_merit(density, 5e9, 1e6, 0.0)


def test_tone_deviation_of_a_known_modulation():
    carrier, tone, peak = 5e9, 1e6, 3e5
    time = np.linspace(0, 1.2e-6, 1_200_001)
    phase = carrier * time + peak / (2 * np.pi * tone) * (1 - np.cos(2 * np.pi * tone * time + 0.4))
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    assert noise.tone_deviation(edges, tone) == pytest.approx(peak, rel=0.01)
    plain = np.arange(1, 5999) / carrier
    assert noise.tone_deviation(plain, tone) < 1e-3 * peak
    with pytest.raises(noise.NoiseError):
        noise.tone_deviation(edges[:3000], tone)


def test_plot_merges_the_oscillator_groups():
    columns = {"osc_pair_dbc": [-100.0, -120.0], "osc_tank_coil_dbc": [-100.0, -130.0], "pump_dbc": [-90.0, -90.0]}
    merged = plot_noise.merged(columns, "osc_", "oscillator")
    assert list(merged) == ["oscillator", "pump_dbc"]
    assert merged["oscillator"] == pytest.approx([-96.990, -119.586], abs=1e-3)
    assert plot_noise.merged({"pump_dbc": [-90.0]}, "osc_", "oscillator") == {"pump_dbc": [-90.0]}


def test_tone_check_reads_the_bench_log():
    import noise_tone
    log = ("band 5, tail code 5: 5.0 GHz at 0.798 V, Kvco 277 MHz/V\n"
           "middle: bias node sensitivities (MHz/V), fit residual 6e-05 rad: vtune 273.6, xvco.xcore.gp5 -44.7\n")
    assert noise_tone.lock_point(log) == {"band": 5, "tail": 5, "vtune": 0.798}
    assert noise_tone.sensitivities(log) == {"vtune": pytest.approx(273.6e6), "xvco.xcore.gp5": pytest.approx(-44.7e6)}
    with pytest.raises(BenchError):
        noise_tone.lock_point("band 5 at 0.798 V\n")
    with pytest.raises(BenchError):
        noise_tone.sensitivities(log.replace("middle", "bottom"))
