import math

import pytest

from benchdeck import figures, run

LEVELS = {"iip3_50_dbm": -50, "iip3_45_dbm": -45, "iip3_40_dbm": -40, "iip3_35_dbm": -35}


def cubic_intercept(a3, dbm):
    """The intercept that one level of two equal tones reads from x + a3 x^3 (the low range's 2.5 cancels)."""
    amplitude = math.sqrt(0.1) * 10 ** (dbm / 20)
    tone = amplitude * (1 + 2.25 * a3 * amplitude ** 2)
    product = 0.75 * abs(a3) * amplitude ** 3
    return dbm + 10 * math.log10(abs(tone) / product)


@pytest.mark.parametrize("a3", [500.0, -300.0])
def test_intercept_of_a_known_cubic(a3):
    code, output = run("two_tone", "cubic_gain", params=f".param a3={a3}\n", folder="characterise")
    assert code == 0, output[-2000:]
    values = figures(output, list(LEVELS) + ["gain_two_tone_db"])
    for name, dbm in LEVELS.items():
        assert values[name] == pytest.approx(cubic_intercept(a3, dbm), abs=0.1)
    # the low range's 2.5 at the last level, -35 dBm, so a bench left in the high range reads 12 dB more
    amplitude = math.sqrt(0.1) * 10 ** (-35 / 20)
    assert values["gain_two_tone_db"] == pytest.approx(20 * math.log10(2.5 * (1 + 2.25 * a3 * amplitude ** 2)), abs=0.02)


def test_small_signal_intercept():
    # -15.7 dBm for a3 = 500 per V^2: 4 / (3 a3) is the square of the intercept's peak voltage
    assert cubic_intercept(500.0, -50) == pytest.approx(10 * math.log10(4 / 1500 / 0.1), abs=0.01)


def test_two_tone_dead_bias_voids_the_run():
    code, output = run("two_tone", "dead_bias", folder="characterise")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["iip3_45_dbm"])
