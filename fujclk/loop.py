"""Loop equations"""

import math

import numpy as np


class LoopError(ValueError):
    pass


def _positive(name, value, zero_allowed=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number < 0 or (number == 0 and not zero_allowed):
        raise LoopError(f"{name} must be a finite positive number, not {value!r}")
    return number


class Loop:
    """Type-II charge-pump loop: pump Icp (A), filter R + C1 with C2 across, Kvco (Hz/V), divider N.

    C2 includes the oscillator's tuning-pin capacitance. Frequencies are in Hz and phases in rad.
    """

    def __init__(self, icp, kvco, r, c1, c2, n=32, f_ref=156.25e6):
        self.icp = _positive("icp", icp)
        self.kvco = _positive("kvco", kvco)
        self.r = _positive("r", r)
        self.c1 = _positive("c1", c1)
        self.c2 = _positive("c2", c2, zero_allowed=True)
        self.n = _positive("n", n)
        self.f_ref = _positive("f_ref", f_ref)

    # filter and oscillator
    def impedance(self, f):
        """Filter impedance seen by the pump, in ohm."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.r + 1 / (s * self.c1)
        return series / (1 + s * self.c2 * series)

    def _oscillator(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.kvco / s

    # transfers
    def open_loop(self, f):
        """Loop gain: detector Icp/2pi, filter, oscillator 2pi Kvco/s, divider 1/N."""
        return self.icp / (2 * np.pi) * self.impedance(f) * self._oscillator(f) / self.n

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def from_reference(self, f):
        return self.n * self.closed_loop(f)

    def from_vco(self, f):
        return 1 / (1 + self.open_loop(f))

    def from_pump(self, f):
        return self.impedance(f) * self._oscillator(f) * self.from_vco(f)

    def from_resistor(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        # divider of R and C1 against C2 while the pump is off
        at_vtune = 1 / (1 + s * self.c2 * (self.r + 1 / (s * self.c1)))
        return at_vtune * self._oscillator(f) * self.from_vco(f)

    # figures
    def _grid(self, points=4000):
        return np.logspace(math.log10(self.f_ref) - 6, math.log10(self.f_ref) + 1, points)

    def _last_crossing(self, function, level):
        """Highest frequency at which function(f) falls through level, refined by bisection."""
        grid = self._grid()
        above = function(grid) >= level
        falls = np.nonzero(above[:-1] & ~above[1:])[0]
        if falls.size == 0:
            raise LoopError("no crossing on the frequency grid")
        low, high = grid[falls[-1]], grid[falls[-1] + 1]
        for _ in range(80):
            middle = math.sqrt(low * high)
            if function(middle) >= level:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def crossover_hz(self):
        return self._last_crossing(lambda f: np.abs(self.open_loop(f)), 1.0)

    def phase_margin_deg(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover_hz())))

    def bandwidth_hz(self):
        """Highest frequency at which the closed loop is 3 dB below its DC gain of 1."""
        return self._last_crossing(lambda f: np.abs(self.closed_loop(f)), 1 / math.sqrt(2))

    def peaking_db(self):
        grid = self._grid()
        magnitude = np.abs(self.closed_loop(grid))
        index = int(np.argmax(magnitude))
        # refine around the grid maximum
        fine = np.geomspace(grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)], 2001)
        peak = max(float(np.max(np.abs(self.closed_loop(fine)))), 1.0)
        return 20 * math.log10(peak)

    def figures(self):
        return {
            "crossover_mhz": self.crossover_hz() / 1e6,
            "phase_margin_deg": self.phase_margin_deg(),
            "bandwidth_mhz": self.bandwidth_hz() / 1e6,
            "peaking_db": self.peaking_db(),
        }

    def scaled(self, gain=1.0, rc=1.0):
        """The same loop with Icp*Kvco*R scaled by gain and both filter time constants by rc."""
        return Loop(self.icp * gain, self.kvco, self.r, self.c1 * rc, self.c2 * rc, self.n, self.f_ref)
