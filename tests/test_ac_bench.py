import math

import pytest

from benchdeck import figures, run, tank_gain_db

AC_FIGURES = ["i_core_ma", "gain_hi_db", "gain_hi_60_db", "gain_hi_100_db", "gain_lo_db", "step_db", "ripple_hi_db",
              "ripple_lo_db", "s11_hi_db", "s11_lo_db"]

GM, TANK_R, F0, TANK_Q = 2e-2, 1000.0, 80e6, 1.2


@pytest.fixture(scope="module")
def tank():
    code, output = run("ac", "rlc_tank")
    assert code == 0, output[-2000:]
    return figures(output, AC_FIGURES)


def test_tank_gain_at_80_mhz(tank):
    assert tank["gain_hi_db"] == pytest.approx(tank_gain_db(80e6, GM, TANK_R, F0, TANK_Q), abs=0.1)


@pytest.mark.parametrize("name, freq", [("gain_hi_60_db", 60e6), ("gain_hi_100_db", 100e6)])
def test_tank_gain_at_band_edges(tank, name, freq):
    assert tank[name] == pytest.approx(tank_gain_db(freq, GM, TANK_R, F0, TANK_Q), abs=0.1)


def test_tank_ripple(tank):
    peak = tank_gain_db(F0, GM, TANK_R, F0, TANK_Q)
    least = min(tank_gain_db(f, GM, TANK_R, F0, TANK_Q) for f in (60e6, 100e6))
    assert tank["ripple_hi_db"] == pytest.approx(peak - least, abs=0.1)
    assert tank["ripple_lo_db"] == pytest.approx(peak - least, abs=0.1)


def test_tank_step_sign(tank):
    # range low quarters gm: the step is +12.04 dB, high range above low
    assert tank["step_db"] == pytest.approx(20 * math.log10(4), abs=0.1)
    assert tank["gain_lo_db"] == pytest.approx(tank["gain_hi_db"] - 20 * math.log10(4), abs=0.1)


def test_matched_load():
    code, output = run("ac", "matched_load")
    assert code == 0, output[-2000:]
    values = figures(output, AC_FIGURES)
    assert values["s11_hi_db"] < -40
    assert values["s11_lo_db"] < -40
    assert values["gain_hi_db"] == pytest.approx(0.0, abs=0.05)


def test_open_input():
    code, output = run("ac", "open_divider")
    assert code == 0, output[-2000:]
    values = figures(output, AC_FIGURES)
    assert values["s11_hi_db"] == pytest.approx(0.0, abs=0.05)
    # open port: 2 V at the pad, out a quarter of it
    assert values["gain_hi_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_dead_bias_voids_the_run():
    code, output = run("ac", "dead_bias")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, AC_FIGURES)
    assert "bias not running" in output


def test_peak_above_the_band():
    # the peak is taken from 1 MHz to 1 GHz, so a tank at 150 MHz sets it and the least is at 60 MHz
    code, output = run("ac", "rlc_tank_150")
    assert code == 0, output[-2000:]
    values = figures(output, AC_FIGURES)
    peak = tank_gain_db(150e6, GM, TANK_R, 150e6, TANK_Q)
    assert values["ripple_hi_db"] == pytest.approx(peak - tank_gain_db(60e6, GM, TANK_R, 150e6, TANK_Q), abs=0.1)
    assert values["gain_hi_db"] == pytest.approx(tank_gain_db(80e6, GM, TANK_R, 150e6, TANK_Q), abs=0.1)


def test_known_reflection():
    code, output = run("ac", "load_100ohm")
    assert code == 0, output[-2000:]
    values = figures(output, AC_FIGURES)
    # (100 - 50) / (100 + 50) = 1/3; the port then sits at 4/3 of the available voltage
    assert values["s11_hi_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.05)
    assert values["gain_hi_db"] == pytest.approx(20 * math.log10(4 / 3), abs=0.05)
