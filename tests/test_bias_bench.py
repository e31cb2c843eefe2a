import pytest

from benchdeck import figures, run


def test_known_leg_current():
    code, output = run("bias", "bias_known")
    assert code == 0, output[-2000:]
    # 125 uA at the supply's final 1.8 V, flowing from the leg into the diode
    assert figures(output, ["i_vb1_ua"])["i_vb1_ua"] == pytest.approx(125.0, abs=0.05)


def test_boost_still_on_voids_the_run():
    code, output = run("bias", "bias_boost_on")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["i_vb1_ua"])
    assert "wk at 1.8 V" in output


def test_dead_reference_voids_the_run():
    code, output = run("bias", "bias_dead")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["i_vb1_ua"])
    assert "bias not running" in output
