import pytest

from benchdeck import figures, pad_noise_figure_db, run


@pytest.mark.parametrize("temp_c", [-40.0, 105.0])
def test_resistive_pad(temp_c):
    code, output = run("noise", "resistive_pad", temp_c=temp_c)
    assert code == 0, output[-2000:]
    value = figures(output, ["nf_hi_db"])["nf_hi_db"]
    assert value == pytest.approx(pad_noise_figure_db(50.0, temp_c), abs=0.1)


def test_hot_and_cold_differ():
    # the pad sits at the circuit temperature, the source at 290 K: cold reads lower than hot
    assert pad_noise_figure_db(50.0, -40.0) < pad_noise_figure_db(50.0, 105.0) - 1.0


def test_dead_bias_voids_the_run():
    code, output = run("noise", "dead_bias")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["nf_hi_db"])
