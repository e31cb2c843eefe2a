import pytest

from benchdeck import figures, run


def test_core_gain_and_source_current():
    code, output = run("core", "core_known")
    assert code == 0, output[-2000:]
    values = figures(output, ["i_core_ma", "i_m1_ma", "core_gain_db"])
    assert values["core_gain_db"] == pytest.approx(20.0, abs=0.01)
    # 1.8 V over 450 ohm less the inductor's 0.37 ohm, and the 1.8 mA of the supply's own load
    assert values["i_m1_ma"] == pytest.approx(1.8 / (450 + 0.3686) * 1e3, rel=1e-3)
    assert values["i_core_ma"] == pytest.approx(values["i_m1_ma"] + 1.8, rel=1e-3)


def test_core_dead_bias_voids_the_run():
    code, output = run("core", "dead_bias")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["core_gain_db"])
