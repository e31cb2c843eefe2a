import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from model import bench, blocks, chain, distortion, records, rawfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# the tank of tests/cases/model_rlc.spice
R_TANK, L_TANK, C_TANK = 500.0, 440e-9, 9e-12
F0 = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
Q_TANK = R_TANK / (2 * math.pi * F0 * L_TANK)


def edges(f0, q):
    """-3 dB points of a parallel RLC tank."""
    root = math.sqrt(1 + 1 / (4 * q * q))
    return f0 * (root - 1 / (2 * q)), f0 * (root + 1 / (2 * q))


def simulated(case, raw, tmp_path):
    shutil.copyfile(ROOT / "tests" / "cases" / f"{case}.spice", tmp_path / "deck.spice")
    subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / raw


def tank_db(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return 20 * np.log10(np.abs(1 / (1 / R_TANK + s * C_TANK + 1 / (s * L_TANK))))


def test_rlc_tank_from_ngspice(tmp_path):
    vectors = rawfile.read(simulated("model_rlc", "rlc.raw", tmp_path), ("v(t)",))
    frequency = np.real(vectors["frequency"])
    magnitude = np.abs(vectors["v(t)"])
    assert 20 * np.log10(magnitude.max()) == pytest.approx(20 * math.log10(R_TANK), abs=0.1)
    fraction, f_low, f_high = records.fractional_bandwidth(frequency, magnitude, -3.0103)
    expected_low, expected_high = edges(F0, Q_TANK)
    assert fraction == pytest.approx((expected_high - expected_low) / ((expected_high + expected_low) / 2), rel=1e-3)
    for edge in (f_low, f_high):
        assert tank_db(edge) == pytest.approx(20 * math.log10(R_TANK) - 3.0103, abs=0.1)


def bare_chain(temp_c=27.0, r_lg=0.0, g_t1=1 / R_TANK):
    """A chain whose tank 1 is exactly the test tank, and whose other parts are plain."""
    board = {"lg": 100e-9, "ls": 10e-9, "l1": L_TANK, "l2": 500e-9, "cdc": 1e-9,
             "r_lg": r_lg, "r_ls": 0.0, "r_l1": 0.0, "r_l2": 0.0}
    loop = blocks.InputLoop(c_gs=10e-12, c_gate=0.5e-12, g_gate=0.0, gm1=0.04, c_sg=10e-12,
                            g_source=0.0, c_source=10e-12, gm1_drain=0.04, tau_drain=0.0, g_back=0.0)
    stages = blocks.Stages(g_t1=g_t1, c_t1=C_TANK, gm3=0.01, c_fb=0.0, g_t2=2e-3, c_t2=8e-12,
                           h_cc=1.0, k_sk=0.95, f_sk=130e6, q_sk=0.71, f_zero=350e6, q_zero=2.0,
                           k_buf=0.95, f_buf=700e6)
    return chain.Chain(board, loop, stages, temp_c)


def test_model_tank_equation():
    model = bare_chain()
    frequency = np.linspace(40e6, 140e6, 4001)
    v_t1 = model.solve(frequency, emf=0.0, i_t1=1.0)["t1"]
    assert 20 * np.log10(np.abs(v_t1).max()) == pytest.approx(20 * math.log10(R_TANK), abs=0.1)
    assert frequency[np.argmax(np.abs(v_t1))] == pytest.approx(F0, rel=2e-3)
    _, f_low, f_high = records.fractional_bandwidth(frequency, np.abs(v_t1), -3.0103)
    expected_low, expected_high = edges(F0, Q_TANK)
    assert tank_db(f_low) - tank_db(expected_low) == pytest.approx(0, abs=0.1)
    assert f_low == pytest.approx(expected_low, rel=2e-3)
    assert f_high == pytest.approx(expected_high, rel=2e-3)


@pytest.mark.parametrize("temp_c", [16.85, 105.0])
def test_noise_figure_of_a_series_resistor(temp_c):
    # 50 ohm source at 290 K and 50 ohm in series at the circuit's temperature, every other part silent
    model = bare_chain(temp_c, r_lg=50.0, g_t1=0.0)
    silent = blocks.Noise(frequency=np.array([60e6, 100e6]), i_stage1=np.zeros(2), v_later_out=np.zeros(2))
    _, nf = model.noise(np.array([70e6, 90e6]), silent)
    expected = 10 * math.log10(1 + (temp_c + 273.15) / 290)
    assert nf == pytest.approx(np.full(2, expected), abs=0.01)


def test_stage1_noise_below_its_resistors_fails():
    model = bare_chain()
    too_quiet = blocks.Noise(frequency=np.array([60e6, 100e6]), i_stage1=np.zeros(2), v_later_out=np.zeros(2))
    with pytest.raises(ValueError, match="tank resistors"):
        model.noise(np.array([80e6]), too_quiet)


def test_noise_densities_from_ngspice(tmp_path):
    path = simulated("model_noise_divider", "divider.raw", tmp_path)
    # a node of two 1 kohm resistors: 4 k T 500 ohm of voltage, 4 k T 2 mS of current
    densities = blocks.noise(path, path, lambda frequency: np.full(len(frequency), 2e-3))
    i_stage1, v_later = densities.at(np.array([60e6, 80e6, 100e6]))
    assert v_later == pytest.approx(np.full(3, 4 * BOLTZMANN * 290 * 500), rel=1e-3)
    assert i_stage1 == pytest.approx(np.full(3, 4 * BOLTZMANN * 290 * 2e-3), rel=1e-3)
    with pytest.raises(ValueError, match="outside the band"):
        densities.at(np.array([50e6]))


def cubic(a1, a3):
    def respond(emf, sample_rate):
        x = emf / 2
        return a1 * x + a3 * x ** 3
    return respond


@pytest.mark.parametrize("a3", [-2.0, 0.5])
def test_two_tone_on_a_known_cubic(a3):
    a1 = 10.0
    powers = np.arange(-40.0, -9.0, 2.0)
    fundamental, im3, _, _ = records.two_tone(cubic(a1, a3), powers)
    amplitude = records.available_amplitude(powers[0])
    assert 10 ** (im3[0] / 20) == pytest.approx(0.75 * abs(a3) * amplitude ** 3, rel=1e-6)
    iip3, slope1, slope3 = records.intercept(powers, fundamental, im3)
    expected = 10 * math.log10((4 / 3 * a1 / abs(a3)) / (2 * 50) / 1e-3)
    assert iip3 == pytest.approx(expected, abs=0.1)
    assert slope1 == pytest.approx(1, abs=0.01)
    assert slope3 == pytest.approx(3, abs=0.01)


def test_intercept_needs_20_db():
    powers = np.arange(-40.0, -24.0, 2.0)
    with pytest.raises(ValueError, match="20 dB"):
        records.intercept(powers, powers, 3 * powers)


def test_intercept_needs_meeting_slopes():
    powers = np.arange(-40.0, -9.0, 2.0)
    with pytest.raises(ValueError, match="do not meet"):
        records.intercept(powers, powers, powers - 40)


@pytest.mark.parametrize("low, high", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_two_tone_picks_the_stronger_product(low, high):
    frequency = np.arange(0, 200e6, 1e6)
    spectrum = np.zeros(len(frequency))
    spectrum[77], spectrum[83] = low, high
    spectrum[79], spectrum[81] = 0.5, 0.4
    fundamental, im3 = records.two_tone_levels(frequency, spectrum, 79e6, 81e6)
    assert im3 == 2e-3
    assert fundamental == 0.4
    spectrum[79], spectrum[81] = 0.4, 0.5
    assert records.two_tone_levels(frequency, spectrum, 79e6, 81e6)[0] == 0.4


def test_tone_between_bins_fails():
    frequency = np.arange(0, 200e6, 1e6)
    with pytest.raises(ValueError, match="between bins"):
        records.tone(frequency, np.ones(len(frequency)), 79.5e6)


def bandpass(f0, q):
    def transfer(frequency):
        s = 2j * np.pi * frequency
        w0 = 2 * np.pi * f0
        return (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)
    return transfer


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_pulse_echo_on_a_known_bandpass(q):
    # a pulse of one sample has a flat spectrum
    _, echo, frequency, spectrum = records.pulse_echo(bandpass(80e6, q), width=0.3e-9, edge=0.01e-9)
    a = math.sqrt(3) / q
    expected = 2 * a / math.sqrt(a * a + 4)
    fraction, f_low, f_high = records.fractional_bandwidth(frequency, spectrum)
    assert fraction == pytest.approx(expected, abs=0.003)
    assert f_low * f_high == pytest.approx(80e6 ** 2, rel=0.005)
    assert np.abs(echo).max() > 0


def test_bandwidth_needs_both_edges():
    frequency = np.linspace(1e6, 100e6, 100)
    rising = frequency / 100e6
    with pytest.raises(ValueError, match="both sides"):
        records.fractional_bandwidth(frequency, rising)
    with pytest.raises(ValueError, match="both sides"):
        records.fractional_bandwidth(frequency, rising[::-1])


@pytest.mark.parametrize("model_db, transistor_db", [(37.0, 36.4), (36.4, 37.0)])
def test_peak_error_is_a_magnitude(model_db, transistor_db):
    frequency = np.linspace(1e6, 1e9, 11)
    model = np.full(11, 10 ** (model_db / 20)) * (np.hanning(11) + 0.1)
    transistor = np.full(11, 10 ** (transistor_db / 20)) * (np.hanning(11) + 0.1)
    assert bench.peak_error_db(model, transistor) == pytest.approx(0.6, abs=1e-9)


def test_polynomial_fit_recovers_a_known_curve():
    u = np.linspace(-0.2, 0.2, 81)
    curve = distortion.fit(u + 0.7, 1e-3 + 2 * u + 0.5 * u ** 2 - 3 * u ** 3, 0.7, -0.2, 0.2)
    assert curve.coefficients[:3] == pytest.approx([2, 0.5, -3], abs=1e-9)
    assert curve(np.array([0.5])) == pytest.approx(curve(np.array([0.2])))


def test_harmonic_sweep_drops_the_capacitive_current():
    # uneven time points over two periods, the current with a capacitive part
    time = np.sort(np.random.default_rng(7).uniform(50e-9, 75e-9, 900))
    time = np.concatenate([[50e-9], time, [75e-9]])
    swing = 0.25 * np.sin(2 * np.pi * 80e6 * time)
    current = 0.011 * swing + 0.05 * swing ** 2 - 0.3 * swing ** 3
    current += 1e-12 * 2 * np.pi * 80e6 * 0.25 * np.cos(2 * np.pi * 80e6 * time) * 100
    vectors = {"time": time, "v(t1)": 1.8 + swing, "i(vt2)": -current, "plotname": "Transient Analysis"}
    original = rawfile.read
    rawfile.read = lambda path, names=(): vectors
    try:
        curve = distortion.stage2("unused", 1.8)
    finally:
        rawfile.read = original
    assert curve.coefficients[:3] == pytest.approx([0.011, 0.05, -0.3], rel=0.02)


@pytest.mark.parametrize("mirror", [False, True])
def test_clipping_window_follows_the_curve(mirror):
    x = np.linspace(-1, 1, 401)
    y = np.where(x < 0.2, x, 0.2 + 0.01 * (x - 0.2))
    if mirror:
        x, y = -x[::-1], -y[::-1]
    low, high = distortion.unclipped_window(x, y, 0.0, 0.5)
    assert (low, high) == pytest.approx((-0.2, 0.5) if mirror else (-0.5, 0.2), abs=0.01)


def test_clipping_window_ends_with_the_sweep():
    x = np.linspace(-0.4, 0.1, 201)
    assert distortion.unclipped_window(x, 0.9 * x, 0.0, 0.3) == pytest.approx((-0.3, 0.1))


def test_cascade_is_the_small_signal_chain_when_linear():
    model = bare_chain()
    curves = [distortion.Curve(np.array([1.0, 0.1, -0.5]), -0.3, 0.3) for _ in range(4)]
    cascade = distortion.Cascade(model, *curves)
    time = np.arange(4096) / 4.096e9
    out = cascade.respond(2 * np.cos(2 * np.pi * 80e6 * time), 4.096e9, linear=True)
    frequency, spectrum = records.amplitude_spectrum(out, 4.096e9)
    assert records.tone(frequency, spectrum, 80e6) == pytest.approx(abs(model.gain(np.array([80e6]))[0]), rel=1e-6)
