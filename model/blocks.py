"""Block parameters out of the block decks' raw files.

Currents are taken into the chip's pins. ngspice gives a voltage source's current from its
positive node through the source, so a source that holds a pin reads minus the pin current,
and the series ammeter at the gate reads the pin current itself.
"""

from dataclasses import dataclass

import numpy as np

from . import rawfile

F_MODEL = 80e6
BOLTZMANN = 1.380649e-23


def at(vectors, frequency=F_MODEL):
    """Each vector's value at the grid point equal to frequency; a grid without it is an error."""
    scale = np.real(vectors["frequency"])
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > 1e-6 * frequency:
        raise ValueError(f"{frequency:g} Hz is not on the grid of plot {vectors['plotname']!r}")
    return {name: value[index] for name, value in vectors.items() if name != "plotname"}


@dataclass
class InputLoop:
    """The chip at its gate and source pins, the pads included, at 80 MHz.

    Y_gg = g_gate + jw (c_gate + c_gs)      Y_gs = -jw c_gs
    Y_sg = -gm1 - jw c_sg                   Y_ss = gm1 + g_source + jw c_source
    i_t1 = gm_drain (v_g - v_s) - g_back v_s, with gm_drain = gm1_drain / (1 + jw tau_drain)
    """
    c_gs: float
    c_gate: float
    g_gate: float
    gm1: float
    c_sg: float
    g_source: float
    c_source: float
    gm1_drain: float
    tau_drain: float
    g_back: float


def input_loop(gate_path, source_path):
    names = ("v(g)", "v(s)", "i(vmg)", "i(vs)", "i(vt1)")
    gate = at(rawfile.read(gate_path, names))
    source = at(rawfile.read(source_path, names))
    omega = 2 * np.pi * F_MODEL

    def currents(run):
        return run["i(vmg)"], -run["i(vs)"], -run["i(vt1)"]

    # gate driven with the source held: first column
    i_g, i_s, i_t1 = currents(gate)
    if abs(gate["v(s)"]) > 1e-9 * abs(gate["v(g)"]):
        raise ValueError("source pin moved while it was held")
    y_gg, y_sg, y_t1g = i_g / gate["v(g)"], i_s / gate["v(g)"], i_t1 / gate["v(g)"]

    # source driven, the gate on its board: second column
    i_g, i_s, i_t1 = currents(source)
    v_g, v_s = source["v(g)"], source["v(s)"]
    y_gs = (i_g - y_gg * v_g) / v_s
    y_ss = (i_s - y_sg * v_g) / v_s
    y_t1s = (i_t1 - y_t1g * v_g) / v_s

    c_gs = -y_gs.imag / omega
    return InputLoop(
        c_gs=c_gs,
        c_gate=y_gg.imag / omega - c_gs,
        g_gate=y_gg.real,
        gm1=-y_sg.real,
        c_sg=-y_sg.imag / omega,
        g_source=y_ss.real + y_sg.real,
        c_source=y_ss.imag / omega,
        gm1_drain=abs(y_t1g),
        tau_drain=-np.tan(np.angle(y_t1g)) / omega,
        g_back=-(y_t1s + y_t1g).real,
    )


def fit_rational(frequency, response, zeros, poles):
    """Real coefficients b of the numerator and a of the denominator (a0 = 1) of
    H = (b0 + b1 s + ...) / (1 + a1 s + ...), s in units of j 100 MHz, by least squares on
    N(s) - H D(s) = 0 (Levy's linearisation)."""
    s = 1j * np.asarray(frequency) / 1e8
    h = np.asarray(response)
    columns = [s ** power for power in range(zeros + 1)] + [-h * s ** power for power in range(1, poles + 1)]
    matrix = np.vstack(columns).T
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([h.real, h.imag])
    solution = np.linalg.lstsq(stacked, target, rcond=None)[0]
    return solution[:zeros + 1], np.concatenate([[1.0], solution[zeros + 1:]])


def quadratic(coefficients):
    """Corner frequency and Q of c0 + c1 s + c2 s^2 (s in units of j 100 MHz)."""
    c0, c1, c2 = coefficients
    if c0 <= 0 or c1 <= 0 or c2 <= 0:
        raise ValueError(f"{coefficients} is no second-order section with its roots in the left half-plane")
    return np.sqrt(c0 / c2) * 1e8, np.sqrt(c0 * c2) / c1


@dataclass
class Stages:
    """Tank 1, stage 2, tank 2 in one range, the filter and the buffer.

    At the tank pins, chip side: Y_t1 = g_t1 + jw c_t1, Y_t2 = g_t2 + jw c_t2; stage 2 takes
    i_t2 = gm3 v_t1 and returns i_t1 = -jw c_fb v_t2. The filter's input follows tank 2 by h_cc.
    The Sallen-Key is k_sk (1 + s/(w_zero q_zero) + s^2/w_zero^2) / (1 + s/(w_sk q_sk) + s^2/w_sk^2),
    whose zeros are the feedthrough of its capacitors and the follower's gate, and the buffer is
    k_buf / (1 + s/w_buf).
    """
    g_t1: float
    c_t1: float
    gm3: complex
    c_fb: float
    g_t2: float
    c_t2: float
    h_cc: complex
    k_sk: float
    f_sk: float
    q_sk: float
    f_zero: float
    q_zero: float
    k_buf: float
    f_buf: float


FIT_MHZ = 200


def stages(t1_path, t2_path):
    omega = 2 * np.pi * F_MODEL
    drive1 = at(rawfile.read(t1_path, ("v(t1)", "i(vt1)", "i(vt2)")))
    names = ("v(t2)", "i(vt2)", "i(vt1)", "v(xdut.xchain.xchan.xsk.skin)", "v(xdut.skout)", "v(out)")
    sweep = rawfile.read(t2_path, names)
    drive2 = at(sweep)
    y_t1 = -drive1["i(vt1)"] / drive1["v(t1)"]
    y_t2 = -drive2["i(vt2)"] / drive2["v(t2)"]
    y_12 = -drive2["i(vt1)"] / drive2["v(t2)"]

    frequency = np.real(sweep["frequency"])
    band = frequency <= FIT_MHZ * 1e6
    numerator, denominator = fit_rational(frequency[band],
                                          sweep["v(xdut.skout)"][band] / sweep["v(xdut.xchain.xchan.xsk.skin)"][band], 2, 2)
    f_sk, q_sk = quadratic(denominator)
    f_zero, q_zero = quadratic(numerator)
    buffer_gain, buffer_pole = fit_rational(frequency[band], sweep["v(out)"][band] / sweep["v(xdut.skout)"][band], 0, 1)
    if buffer_pole[1] <= 0:
        raise ValueError("the buffer's response is no low-pass")
    return Stages(
        g_t1=y_t1.real, c_t1=y_t1.imag / omega,
        gm3=complex(-drive1["i(vt2)"] / drive1["v(t1)"]),
        c_fb=-y_12.imag / omega,
        g_t2=y_t2.real, c_t2=y_t2.imag / omega,
        h_cc=complex(drive2["v(xdut.xchain.xchan.xsk.skin)"] / drive2["v(t2)"]),
        k_sk=numerator[0], f_sk=f_sk, q_sk=q_sk, f_zero=f_zero, q_zero=q_zero,
        k_buf=buffer_gain[0], f_buf=1e8 / buffer_pole[1],
    )


@dataclass
class Noise:
    """Noise densities over the band: stage 1's own drain current at tank 1 (A^2/Hz), with the
    source and the board silent, and the later stages' output noise with tank 1 held (V^2/Hz)."""
    frequency: np.ndarray
    i_stage1: np.ndarray
    v_later_out: np.ndarray

    def at(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if frequency.min() < self.frequency[0] * (1 - 1e-9) or frequency.max() > self.frequency[-1] * (1 + 1e-9):
            raise ValueError("noise asked for outside the band of the noise decks")
        return (np.interp(frequency, self.frequency, self.i_stage1),
                np.interp(frequency, self.frequency, self.v_later_out))


def noise(stage1_path, later_path, tank1_admittance):
    """tank1_admittance(frequency): chip and inductor L1 at tank 1, which turns tank 1's voltage
    noise back into the current that made it."""
    stage1 = rawfile.read(stage1_path, ("onoise_spectrum",))
    later = rawfile.read(later_path, ("onoise_spectrum",))
    frequency = np.real(stage1["frequency"])
    if not np.array_equal(frequency, np.real(later["frequency"])):
        raise ValueError("the noise decks were swept on different grids")
    return Noise(
        frequency=frequency,
        i_stage1=np.real(stage1["onoise_spectrum"]) ** 2 * np.abs(tank1_admittance(frequency)) ** 2,
        v_later_out=np.real(later["onoise_spectrum"]) ** 2,
    )
