import math

import pytest

from benchdeck import figures, run

NAMES = ["range_open_level", "range_open_extra_ua", "range_open_gain_db", "range_open_shift_db"]


def level(up_siemens):
    """The pin's level as a fraction of vdd with up_siemens to vdd against 1 Mohm to vss."""
    return up_siemens / (up_siemens + 1e-6)




@pytest.mark.parametrize("pull_ohm", [1e4, 1e12])
def test_open_pin(pull_ohm):
    code, output = run("range_open", "range_pull", params=f".param pull_ohm={pull_ohm}\n")
    assert code == 0, output[-2000:]
    values = figures(output, NAMES)
    up = 1 / pull_ohm + 1e-6
    open_fraction = level(up)
    # held high through 1 kohm from the driver, whose current is not the supply's
    held_fraction = level(up + 1e-3)
    extra = (80 * open_fraction * (1 - open_fraction) + 1.8e6 * (1 - open_fraction) * up) \
        - (80 * held_fraction * (1 - held_fraction) + 1.8e6 * (1 - held_fraction) * up)
    assert values["range_open_level"] == pytest.approx(open_fraction, abs=1e-3)
    assert values["range_open_extra_ua"] == pytest.approx(abs(extra), abs=0.02)
    assert values["range_open_gain_db"] == pytest.approx(20 * math.log10(2.5 + 7.5 * open_fraction), abs=0.01)
    assert values["range_open_shift_db"] == pytest.approx(20 * math.log10(10 / (2.5 + 7.5 * open_fraction)), abs=0.01)


def test_floating_pin_is_seen():
    # no pull: the pin rests at mid-supply, the inverter draws 20 uA and the gain is 4.1 dB under the high range
    code, output = run("range_open", "range_pull", params=".param pull_ohm=1e12\n")
    values = figures(output, NAMES)
    assert values["range_open_extra_ua"] > 19
    assert values["range_open_shift_db"] > 4


def test_range_open_dead_bias_voids_the_run():
    code, output = run("range_open", "dead_bias")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["range_open_extra_ua"])
