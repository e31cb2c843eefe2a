import pytest

from benchdeck import figures, pad_noise_figure_db, tank_gain_db


def test_reads_printed_figures():
    assert figures("a_db = 1.5\nnoise\nb_db = -2e-1\n", ["a_db", "b_db"]) == {"a_db": 1.5, "b_db": -0.2}


def test_missing_output_fails():
    with pytest.raises(ValueError):
        figures("", ["gain_hi_db"])


def test_absent_figure_fails():
    with pytest.raises(ValueError):
        figures("gain_hi_db = 21.0\n", ["gain_hi_db", "step_db"])


@pytest.mark.parametrize("text", ["gain_hi_db = abc\n", "gain_hi_db = nan\n",
                                  "gain_hi_db = 1\ngain_hi_db = 2\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        figures(text, ["gain_hi_db"])


def test_tank_formula():
    assert tank_gain_db(80e6, 2e-2, 1000.0, 80e6, 1.2) == pytest.approx(26.0206, abs=1e-3)
    # one octave off resonance at Q = 1: 1 + (2 - 0.5)^2 = 3.25
    assert tank_gain_db(160e6, 1e-3, 1000.0, 80e6, 1.0) == pytest.approx(-10 * __import__("math").log10(3.25), abs=1e-3)


def test_pad_formula():
    # at 16.85 C a matched pad reads 3.01 dB
    assert pad_noise_figure_db(50.0, 16.85) == pytest.approx(3.0103, abs=1e-3)
