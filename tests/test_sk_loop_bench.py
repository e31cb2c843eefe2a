import math

import numpy
import pytest

from benchdeck import figures, run


def known_loop(freq):
    """Loop gain of tests/cases/known_loop.spice cut at the driver's control input."""
    omega = 2j * math.pi * freq
    r, c, gain = 1e3, 1e-12, 0.6
    # nodes out, mid, back; the driver's emf is gain times the injected 1 V
    y = numpy.array([
        [1 / r + omega * c, -omega * c, 0],
        [-omega * c, omega * c + 2 / r, -1 / r],
        [0, -1 / r, 1 / r + omega * c],
    ])
    rhs = numpy.array([gain / r, 0, 0])
    return numpy.linalg.solve(y, rhs)[2]


def known_margin():
    freq = numpy.logspace(6, 10, 40001)
    loop = numpy.array([known_loop(f) for f in freq])
    phase = numpy.angle(loop)
    index = int(numpy.argmin(numpy.abs(phase)))
    return -20 * math.log10(abs(loop[index])), freq[index]


def test_known_loop_margin():
    code, output = run("sk_loop", "known_loop")
    assert code == 0, output[-2000:]
    values = figures(output, ["margin_db", "zero_phase_mhz"])
    margin, freq = known_margin()
    assert values["margin_db"] == pytest.approx(margin, abs=0.1)
    assert values["zero_phase_mhz"] == pytest.approx(freq / 1e6, rel=0.02)


def test_known_margin_is_positive_feedback():
    # 0.6 through a ladder that passes a third at its peak: about 14 dB, never the 4.4 dB of the bare gain
    margin, _ = known_margin()
    assert margin > 10


def test_no_crossing_prints_no_margin():
    code, output = run("sk_loop", "negative_loop")
    assert code == 0, output[-2000:]
    with pytest.raises(ValueError):
        figures(output, ["margin_db"])


def test_filter_corner_and_headroom():
    code, output = run("sk_loop", "known_loop")
    assert code == 0, output[-2000:]
    values = figures(output, ["sk_corner_mhz", "sk_headroom_v"])
    # 1 kohm into 1 pF, referred to its own 10 MHz value
    assert values["sk_corner_mhz"] == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-12) / 1e6, rel=0.01)
    # the stand-in's output sits at 0 V under a 1.8 V supply
    assert values["sk_headroom_v"] == pytest.approx(1.8, abs=1e-3)
