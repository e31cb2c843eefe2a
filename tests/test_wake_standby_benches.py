import math

import pytest

from benchdeck import figures, run

# the stand-in's current, 10% over its final value, is inside 2% after tau_current x ln 5
LN5 = math.log(5)

# the one-cycle windows end half a cycle after the event that they straddle
CYCLE_US = 12.5e-3


@pytest.mark.parametrize("hold", ["0", "2u"])
@pytest.mark.parametrize("gain_sign", [-1, 1])
def test_current_settles_last(hold, gain_sign):
    code, output = run("wake", "wake_load", params=f".param hold={hold} tau_current=1u t_gain=1u gain_sign={gain_sign}\n")
    assert code == 0, output[-2000:]
    values = figures(output, ["wake_us", "wake_current_us", "wake_gain_us", "i_final_ma", "gain_final_db"])
    assert values["wake_current_us"] == pytest.approx(LN5, abs=CYCLE_US)
    assert values["wake_gain_us"] == pytest.approx(1.0, abs=CYCLE_US)
    assert values["wake_us"] == pytest.approx(LN5, abs=CYCLE_US)
    assert values["i_final_ma"] == pytest.approx(6.4, rel=1e-3)
    assert values["gain_final_db"] == pytest.approx(20 * math.log10(31.6), abs=0.05)


@pytest.mark.parametrize("hold", ["0", "2u"])
@pytest.mark.parametrize("gain_sign", [-1, 1])
def test_gain_settles_last(hold, gain_sign):
    # 0.7 dB off until 2.5 us, then 0.4 dB off, which is inside the 0.5 dB band
    code, output = run("wake", "wake_load", params=f".param hold={hold} tau_current=0.2u t_gain=2.5u gain_sign={gain_sign}\n")
    assert code == 0, output[-2000:]
    values = figures(output, ["wake_us", "wake_current_us", "wake_gain_us"])
    assert values["wake_current_us"] == pytest.approx(0.2 * LN5, abs=CYCLE_US)
    assert values["wake_gain_us"] == pytest.approx(2.5, abs=CYCLE_US)
    assert values["wake_us"] == pytest.approx(2.5, abs=CYCLE_US)


@pytest.mark.parametrize("hold", ["0", "2u"])
def test_wake_that_never_settles_reads_the_whole_run(hold):
    # the current still decays with 10 us at the run's end: the wake is at least the run's 14 us after the edge
    code, output = run("wake", "wake_load", params=f".param hold={hold} tau_current=10u\n")
    assert code == 0, output[-2000:]
    assert "still moving" in output
    assert figures(output, ["wake_us"])["wake_us"] == pytest.approx(14.0, abs=1e-6)


def test_gain_still_moving_at_the_end_reads_the_whole_run():
    # 0.7 dB off until 13 us after the edge, inside the final window, with the current settled: the
    # amplitude moves between the two final windows
    code, output = run("wake", "wake_load", params=".param tau_current=0.2u t_gain=13u\n")
    assert code == 0, output[-2000:]
    assert figures(output, ["wake_us"])["wake_us"] == pytest.approx(14.0, abs=1e-6)


@pytest.mark.parametrize("params", [".param vb1_stuck=1\n", ".param i_standby=6.4m\n"])
def test_wake_from_an_active_operating_point_voids_the_run(params):
    # vb1 or the supply current at their running levels in the operating point
    code, output = run("wake", "wake_load", params=params)
    assert code != 0
    assert "not the standby one" in output
    with pytest.raises(ValueError):
        figures(output, ["wake_us"])


def test_wake_dead_bias_voids_the_run():
    code, output = run("wake", "dead_load")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["wake_us"])


def test_standby_figures():
    code, output = run("standby", "standby_load")
    assert code == 0, output[-2000:]
    values = figures(output, ["standby_ua", "standby_out_mv"])
    assert values["standby_ua"] == pytest.approx(10.0, rel=1e-3)
    assert values["standby_out_mv"] == pytest.approx(4.0, rel=1e-3)


def test_standby_out_under_vss_reads_its_distance():
    code, output = run("standby", "standby_load", params=".param out_mv=-3\n")
    assert code == 0, output[-2000:]
    assert figures(output, ["standby_out_mv"])["standby_out_mv"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("params", [".param vp_drop=1.1\n", ".param vb1_level=0.77\n"])
def test_running_reference_voids_the_run(params):
    code, output = run("standby", "standby_load", params=params)
    assert code != 0
    assert "reference running" in output
    with pytest.raises(ValueError):
        figures(output, ["standby_ua"])


def test_creeping_standby_current_voids_the_run():
    code, output = run("standby", "standby_load", params=".param creep=1\n")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["standby_ua"])


def test_short_standby_from_a_dead_operating_point_voids_the_run():
    # the short-standby case must start from the running operating point
    code, output = run("wake", "dead_load", params=".param hold=2u\n")
    assert code != 0
    assert "not the running one" in output
    with pytest.raises(ValueError):
        figures(output, ["wake_us"])
