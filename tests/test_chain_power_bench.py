import math

import pytest

from benchdeck import figures, run


def test_chain_gain_in_each_range():
    code, output = run("chain", "range_gain")
    assert code == 0, output[-2000:]
    values = figures(output, ["i_core_ma", "gain_hi_db", "gain_lo_db", "step_db"])
    assert values["gain_hi_db"] == pytest.approx(20.0, abs=0.1)
    assert values["gain_lo_db"] == pytest.approx(20 * math.log10(2.5), abs=0.1)
    assert values["step_db"] == pytest.approx(20 * math.log10(4), abs=0.1)


def test_chain_dead_bias_voids_the_run():
    code, output = run("chain", "dead_bias")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["gain_hi_db"])


def test_power_in_each_range():
    code, output = run("power", "range_gain")
    assert code == 0, output[-2000:]
    values = figures(output, ["p_hi_mw", "p_lo_mw"])
    # 1.8 V across 265 ohm, plus 1 mA more while the range pin is high
    assert values["p_hi_mw"] == pytest.approx(1.8 ** 2 / 265 * 1e3 + 1.8, rel=0.01)
    assert values["p_lo_mw"] == pytest.approx(1.8 ** 2 / 265 * 1e3, rel=0.01)
