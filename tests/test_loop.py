"""Loop equations"""

import math

import numpy as np
import pytest

from fujclk.loop import Loop, LoopError


# second-order case: C2 = 0, zeta = 1/sqrt(2), wn = 2 pi 1 MHz
ICP = 200e-6
KVCO = 250e6
N = 32
WN = 2 * math.pi * 1e6
C1 = ICP * KVCO / (N * WN ** 2)
R = 2 * (1 / math.sqrt(2)) / (WN * C1)


def second_order():
    return Loop(ICP, KVCO, R, C1, 0.0, n=N)


def test_known_case_crossover_bandwidth_and_peaking():
    loop = second_order()
    zeta = 1 / math.sqrt(2)

    # solve |G| = 1 for x = (w/wn)^2: x^2 = 1 + 4 zeta^2 x
    x = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    assert loop.crossover_hz() == pytest.approx(1e6 * math.sqrt(x), rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(2 * zeta * math.sqrt(x))), abs=0.05)

    # -3 dB point of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    a = 1 + 2 * zeta ** 2
    assert loop.bandwidth_hz() == pytest.approx(1e6 * math.sqrt(a + math.sqrt(a * a + 1)), rel=1e-4)

    # peak of the same transfer: at zeta = 1/sqrt(2), u = (w/wn)^2 solves u^2 + u = 1
    u = (math.sqrt(5) - 1) / 2
    peak = (1 + 2 * u) / ((1 - u) ** 2 + 2 * u)
    assert loop.peaking_db() == pytest.approx(10 * math.log10(peak), abs=0.01)


def test_review_design_point():
    loop = Loop(200e-6, 276e6, 8.27e3, 52.2e-12, 1.5e-12)
    figures = loop.figures()
    assert figures["crossover_mhz"] == pytest.approx(2.2, abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(71, abs=1)
    assert figures["bandwidth_mhz"] == pytest.approx(3.0, abs=0.1)
    assert figures["peaking_db"] == pytest.approx(1.0, abs=0.1)


@pytest.mark.parametrize("field", ["icp", "kvco"])
def test_factor_of_two_in_gain_is_caught(field):
    base = second_order()
    values = {"icp": ICP, "kvco": KVCO}
    values[field] *= 2
    doubled = Loop(values["icp"], values["kvco"], R, C1, 0.0, n=N)
    assert doubled.bandwidth_hz() > 1.5 * base.bandwidth_hz()
    assert doubled.peaking_db() < base.peaking_db() - 0.3
    values[field] /= 4
    halved = Loop(values["icp"], values["kvco"], R, C1, 0.0, n=N)
    assert halved.bandwidth_hz() < 0.7 * base.bandwidth_hz()


def test_transfers_at_their_limits():
    loop = Loop(200e-6, 276e6, 8.27e3, 52.2e-12, 1.5e-12)
    low, high = 1e3, 1e9
    assert abs(loop.closed_loop(low)) == pytest.approx(1, abs=1e-3)
    assert abs(loop.from_reference(low)) == pytest.approx(32, rel=1e-3)
    assert abs(loop.from_vco(low)) < 1e-3
    assert abs(loop.from_vco(high)) == pytest.approx(1, abs=1e-3)
    # pump noise at DC: the loop forces Icp/2pi * theta/N to cancel it
    assert abs(loop.from_pump(low)) == pytest.approx(2 * math.pi * 32 / 200e-6, rel=1e-3)
    # resistor noise: band-pass, nothing at DC
    assert abs(loop.from_resistor(low)) < abs(loop.from_resistor(loop.crossover_hz()))
    frequencies = np.array([1e5, 1e6, 1e7])
    assert loop.open_loop(frequencies).shape == (3,)


def test_scaled_loop_moves_bandwidth():
    loop = Loop(200e-6, 276e6, 8.27e3, 52.2e-12, 1.5e-12)
    assert loop.scaled(gain=1.32).bandwidth_hz() > loop.bandwidth_hz() > loop.scaled(gain=0.72).bandwidth_hz()
    assert loop.scaled(rc=0.73).peaking_db() > loop.peaking_db() > loop.scaled(rc=1.33).peaking_db()


@pytest.mark.parametrize("bad", [None, "abc", float("nan"), float("inf"), -1.0, 0.0])
def test_missing_or_garbled_value_fails(bad):
    with pytest.raises(LoopError):
        Loop(bad, 276e6, 8.27e3, 52.2e-12, 1.5e-12)
    with pytest.raises(LoopError):
        Loop(200e-6, 276e6, 8.27e3, bad, 1.5e-12)


def test_garbled_c2_fails():
    for bad in (None, "x", -1e-12, float("nan")):
        with pytest.raises(LoopError):
            Loop(200e-6, 276e6, 8.27e3, 52.2e-12, bad)
