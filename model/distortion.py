"""Each stage's large-signal curve as a polynomial about its operating point, and the chain
run through them in the time domain with the linear transfers between them."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial

from . import rawfile

DEGREE = 5


@dataclass
class Curve:
    """y - y0 = c1 u + c2 u^2 + ... for u inside the window; beyond it the input is held at the
    window's edge, which is the stage's clipping."""
    coefficients: np.ndarray
    low: float
    high: float

    @property
    def slope(self):
        return self.coefficients[0]

    def __call__(self, u):
        u = np.clip(u, self.low, self.high)
        return polynomial.polyval(u, np.concatenate([[0.0], self.coefficients]))

    def transconductor(self, v):
        """A transconductance stage: the input voltage in, slope 1 about the operating point."""
        return self(v) / self.slope

    def follower(self, u):
        """A follower behind a linear filter that already holds its gain: its small-signal output
        in, its large-signal output out."""
        return self(u / self.slope)


def fit(x, y, x0, low, high, degree=DEGREE):
    """The polynomial of y against x - x0 over [x0 + low, x0 + high], with y0 taken off."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = (x >= x0 + low) & (x <= x0 + high)
    if inside.sum() < 3 * degree:
        raise ValueError(f"{inside.sum()} points in the window, too few for degree {degree}")
    coefficients = polynomial.polyfit(x[inside] - x0, y[inside], degree)
    if coefficients[1] == 0:
        raise ValueError("curve has no slope at its operating point")
    return Curve(coefficients[1:], low, high)


def unclipped_window(x, y, x0, cap):
    """The window about x0 inside which the incremental gain stays above half its value at x0,
    at most cap either side and no wider than the sweep (a filter output that reaches the rail
    clips the buffer behind it there)."""
    order = np.argsort(x)
    x, y = np.asarray(x)[order], np.asarray(y)[order]
    slope = np.gradient(y, x)
    slope0 = np.interp(x0, x, slope)
    weak = np.abs(slope) < 0.5 * abs(slope0)
    below = x[(x < x0) & weak]
    above = x[(x > x0) & weak]
    low = max(below.max() if below.size else x[0], x0 - cap) - x0
    high = min(above.min() if above.size else x[-1], x0 + cap) - x0
    if low >= 0 or high <= 0:
        raise ValueError("the operating point is at the sweep's end")
    return low, high


def operating_point(sweep, name):
    """The value of vector name where the swept current is zero."""
    scale = np.real(sweep["i(i-sweep)"])
    index = int(np.argmin(np.abs(scale)))
    if abs(scale[index]) > 1e-12:
        raise ValueError("the sweep has no point at zero current")
    return float(np.real(sweep[name][index]))


STAGE1_CAP = 0.15
FOLLOWER_CAP = 0.3


def stage1(path):
    """Drain current against gate voltage, the source held (a dc sweep)."""
    sweep = rawfile.read(path, ("i(i-sweep)", "v(g)", "i(vt1)"))
    v_g = np.real(sweep["v(g)"])
    i_d = -np.real(sweep["i(vt1)"])
    v0 = operating_point(sweep, "v(g)")
    low, high = unclipped_window(v_g, i_d, v0, STAGE1_CAP)
    return fit(v_g, i_d, v0, low, high)


def stage2(path, vdd):
    """Tank 2 current against the swing at tank 1, from whole periods of an 80 MHz sine.

    The transient's time points are uneven, so the periods are resampled evenly first: the
    capacitive current is then orthogonal to every power of the swing and drops out of the fit.
    """
    sweep = rawfile.read(path, ("time", "v(t1)", "i(vt2)"))
    time = np.real(sweep["time"])
    period = 1 / 80e6
    periods = int(np.floor((time[-1] - time[0]) / period + 1e-6))
    if periods < 1:
        raise ValueError("the stage 2 sweep holds no whole period")
    even = time[0] + np.arange(periods * 400) * period / 400
    swing = np.interp(even, time, np.real(sweep["v(t1)"])) - vdd
    current = np.interp(even, time, -np.real(sweep["i(vt2)"]))
    return fit(swing, current, 0.0, swing.min(), swing.max())


def followers(path):
    """Filter output against filter input, and buffer output against filter output (a dc sweep)."""
    sweep = rawfile.read(path, ("i(i-sweep)", "v(xdut.xchan.xsk.skin)", "v(skout)", "v(out)"))
    curves = []
    for x_name, y_name in (("v(xdut.xchan.xsk.skin)", "v(skout)"), ("v(skout)", "v(out)")):
        x = np.real(sweep[x_name])
        y = np.real(sweep[y_name])
        x0 = operating_point(sweep, x_name)
        low, high = unclipped_window(x, y, x0, FOLLOWER_CAP)
        curves.append(fit(x, y, x0, low, high))
    return curves


class Cascade:
    """The chain in one range as linear transfers between memoryless stages, for periodic inputs."""

    def __init__(self, chain, stage1_curve, stage2_curve, filter_curve, buffer_curve):
        self.chain = chain
        self.curves = (stage1_curve, stage2_curve, filter_curve, buffer_curve)

    def transfers(self, frequency):
        chain = self.chain
        f = np.where(frequency > 0, frequency, 1.0)
        s = 2j * np.pi * f
        per_emf = chain.solve(f, emf=1.0)
        per_current = chain.solve(f, emf=0.0, i_t1=1.0)
        _, _, b21, b22 = chain.tank_matrix(s)
        dc = frequency == 0
        transfers = {
            "gate_source": per_emf["g"] - per_emf["s"],
            "source": per_emf["s"],
            "drain": chain.gm_drain(s),
            # the drain current is drawn out of tank 1, so tank 1 moves as minus an injected current
            "tank1": -per_current["t1"],
            "tank2": -b21 / b22,
            "filter": chain.stages.h_cc * chain.sallen_key(s),
            "buffer": chain.buffer(s),
        }
        # every stage is ac coupled except the buffer behind the filter
        for name, value in transfers.items():
            if name != "buffer":
                value[dc] = 0
        transfers["buffer"][dc] = chain.stages.k_buf
        return transfers

    def respond(self, emf, sample_rate, linear=False):
        """Output samples for one period of port EMF samples (EMF 2 behind 50 ohm is 1 available)."""
        n = len(emf)
        h = self.transfers(np.fft.rfftfreq(n, 1 / sample_rate))

        def through(name, x):
            return np.fft.irfft(h[name] * np.fft.rfft(x), n)

        first, second, sallen_key, buffer = self.curves
        if linear:
            identity = (lambda x: x)
            curve1 = curve2 = follow_filter = follow_buffer = identity
        else:
            curve1, curve2 = first.transconductor, second.transconductor
            follow_filter, follow_buffer = sallen_key.follower, buffer.follower
        v_gs = through("gate_source", emf)
        i_d1 = through("drain", curve1(v_gs)) - self.chain.loop.g_back * through("source", emf)
        v_t1 = through("tank1", i_d1)
        v_t2 = through("tank2", curve2(v_t1))
        v_skout = follow_filter(through("filter", v_t2))
        return follow_buffer(through("buffer", v_skout))
