import math

import pytest

from benchdeck import figures, run

NAMES = ["i_core_ma", "gain_small_lo_db", "gain_large_lo_db", "expansion_lo_db"]


def available_peak(dbm):
    return math.sqrt(0.1) * 10 ** (dbm / 20)


def cubic_gain_db(a3, dbm):
    """Fundamental gain of x + a3 x^3 at the available peak voltage of dbm, 2.5 times over."""
    amplitude = available_peak(dbm)
    return 20 * math.log10(2.5 * (1 + 0.75 * a3 * amplitude ** 2))


@pytest.mark.parametrize("a3", [0.0, 500.0, -300.0])
def test_expansion_of_a_known_cubic(a3):
    code, output = run("expansion", "cubic_gain", params=f".param a3={a3}\n")
    assert code == 0, output[-2000:]
    values = figures(output, NAMES)
    # the low range's 2.5, so a bench left in the high range reads 12 dB more
    assert values["gain_small_lo_db"] == pytest.approx(cubic_gain_db(a3, -50), abs=0.02)
    assert values["gain_large_lo_db"] == pytest.approx(cubic_gain_db(a3, -23), abs=0.02)
    expected = cubic_gain_db(a3, -23) - cubic_gain_db(a3, -50)
    assert values["expansion_lo_db"] == pytest.approx(expected, abs=0.02)


def test_expansion_sign():
    # +1.49 dB for a3 = 500 and -1.04 dB for a3 = -300 at -23 dBm
    assert cubic_gain_db(500.0, -23) - cubic_gain_db(500.0, -50) > 1.4
    assert cubic_gain_db(-300.0, -23) - cubic_gain_db(-300.0, -50) < -1.0


def test_expansion_dead_bias_voids_the_run():
    code, output = run("expansion", "dead_bias")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["expansion_lo_db"])
