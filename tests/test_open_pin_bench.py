import math

import pytest

from benchdeck import figures, run

NAMES = ["open_level", "open_extra_ua", "open_gain_db", "open_shift_db"]


def level(up_siemens):
    """The pin's level as a fraction of vdd with up_siemens to vdd against 1 Mohm to vss."""
    return up_siemens / (up_siemens + 1e-6)


def pin_current_ua(fraction, up_siemens):
    """Supply current of a pin stand-in: its inverter and its pull-ups, in uA."""
    return 80 * fraction * (1 - fraction) + 1.8e6 * (1 - fraction) * up_siemens


@pytest.mark.parametrize("pin", [0, 1])
@pytest.mark.parametrize("pull_ohm", [1e4, 1e12])
def test_open_pin(pin, pull_ohm):
    code, output = run("open_pin", "pin_pull", params=f".param pull_ohm={pull_ohm} pin={pin}\n")
    assert code == 0, output[-2000:]
    values = figures(output, NAMES)
    up = 1 / pull_ohm + 1e-6
    open_fraction = level(up)
    # held high through 1 kohm from the driver, whose current is not the supply's
    held_fraction = level(up + 1e-3)
    extra = pin_current_ua(open_fraction, up) - pin_current_ua(held_fraction, up)

    def gain(range_fraction, en_fraction):
        return 20 * math.log10((2.5 + 7.5 * range_fraction) * en_fraction)

    if pin == 0:
        open_gain = gain(open_fraction, held_fraction)
    else:
        open_gain = gain(held_fraction, open_fraction)
    assert values["open_level"] == pytest.approx(open_fraction, abs=1e-3)
    assert values["open_extra_ua"] == pytest.approx(abs(extra), abs=0.02)
    assert values["open_gain_db"] == pytest.approx(open_gain, abs=0.01)
    assert values["open_shift_db"] == pytest.approx(gain(held_fraction, held_fraction) - open_gain, abs=0.01)


@pytest.mark.parametrize("pin, shift_db", [(0, 4.1), (1, 6.0)])
def test_floating_pin_is_seen(pin, shift_db):
    # no pull: the pin rests at mid-supply and its inverter draws 20 uA; the range pin costs 4.1 dB of
    # the high range, the en pin halves the gain
    code, output = run("open_pin", "pin_pull", params=f".param pull_ohm=1e12 pin={pin}\n")
    values = figures(output, NAMES)
    assert values["open_extra_ua"] > 19
    assert values["open_shift_db"] == pytest.approx(shift_db, abs=0.1)


def test_open_pin_dead_bias_voids_the_run():
    code, output = run("open_pin", "dead_bias")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["open_extra_ua"])
