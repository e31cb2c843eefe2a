import math

import pytest

from benchdeck import figures, run

NAMES = ["glitch_fall_mv", "glitch_rise_mv", "settle_fall_us", "settle_rise_us", "glitch_mv", "settle_us"]
TAU = 100e-9
EDGE = 2e-9


def peak(gain):
    """The stand-in's departure after a 2 ns ramp of the pin into its 100 ns high-pass, times gain, in V."""
    return gain * TAU / EDGE * (1 - math.exp(-EDGE / TAU))


def settle_us(gain):
    """From the edge's start to the high-pass's tail falling through 1 mV, in us."""
    return (EDGE + TAU * math.log(peak(gain) / 1e-3)) * 1e6


@pytest.mark.parametrize("rise, fall", [(0.02, 0.04), (0.04, 0.02)])
def test_known_glitch_either_edge_worst(rise, fall):
    code, output = run("range_toggle", "range_step", params=f".param a={rise} b={fall} tau_s={TAU}\n")
    assert code == 0, output[-2000:]
    values = figures(output, NAMES)
    assert values["glitch_fall_mv"] == pytest.approx(peak(fall) * 1e3, rel=0.01)
    assert values["glitch_rise_mv"] == pytest.approx(peak(rise) * 1e3, rel=0.01)
    # the last sample outside the band lies up to one 5 ns step before the crossing
    assert values["settle_fall_us"] == pytest.approx(settle_us(fall), abs=0.006)
    assert values["settle_rise_us"] == pytest.approx(settle_us(rise), abs=0.006)
    assert values["glitch_mv"] == pytest.approx(peak(max(rise, fall)) * 1e3, rel=0.01)
    assert values["settle_us"] == pytest.approx(settle_us(max(rise, fall)), abs=0.006)


def test_quiet_pin_reads_no_glitch():
    code, output = run("range_toggle", "range_step", params=f".param a=0 b=0 tau_s={TAU}\n")
    assert code == 0, output[-2000:]
    values = figures(output, NAMES)
    assert values["glitch_mv"] == pytest.approx(0, abs=1e-6)
    assert values["settle_us"] == pytest.approx(0, abs=1e-9)


def test_unsettled_output_fails():
    # a 1.5 us high-pass leaves out 40 mV x exp(-3.4 / 1.5) = 4.1 mV from its level 3.4 us after the falling edge
    code, output = run("range_toggle", "range_step", params=".param a=0.02 b=0.04 tau_s=1.5e-6\n")
    assert code != 0
    assert "error:" in output
    with pytest.raises(ValueError):
        figures(output, ["settle_us"])


def test_dead_bias_voids_the_run():
    code, output = run("range_toggle", "dead_bias")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["glitch_mv"])
