import math

import pytest

from benchdeck import figures, run

BUF_FIGURES = ["i_core_ma", "buf_gain_db"]


def test_known_follower():
    code, output = run("buf", "follower_rc")
    assert code == 0, output[-2000:]
    values = figures(output, BUF_FIGURES)
    # 0.9 through a 1 kohm, 2 pF pole at 80 MHz; the filter's own gain of 10 divides out
    pole = 2 * math.pi * 80e6 * 1e3 * 2e-12
    expected = 20 * math.log10(0.9) - 10 * math.log10(1 + pole * pole)
    assert values["buf_gain_db"] == pytest.approx(expected, abs=0.02)


def test_dead_bias_voids_the_run():
    code, output = run("buf", "dead_follower")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, BUF_FIGURES)
    assert "bias not running" in output
