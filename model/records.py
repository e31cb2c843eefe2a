"""The two-tone and pulse-echo records and the measurements that they make."""

import numpy as np

R_PORT = 50.0


def available_amplitude(p_dbm, resistance=R_PORT):
    """Peak voltage across a matched load for an available power in dBm."""
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (np.asarray(p_dbm) / 10))


def tone(frequency, spectrum, at):
    """The spectrum's value at the bin equal to at; a tone between bins is an error."""
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-9 * max(at, 1.0):
        raise ValueError(f"{at:g} Hz falls between bins")
    return spectrum[index]


def amplitude_spectrum(samples, sample_rate):
    """Peak amplitude of each bin of one period of samples."""
    n = len(samples)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / n
    spectrum[0] /= 2
    return np.fft.rfftfreq(n, 1 / sample_rate), spectrum


def two_tone_levels(frequency, spectrum, f1, f2):
    """The weaker fundamental and the stronger third-order product, as peak amplitudes."""
    fundamental = min(tone(frequency, spectrum, f1), tone(frequency, spectrum, f2))
    im3 = max(tone(frequency, spectrum, 2 * f1 - f2), tone(frequency, spectrum, 2 * f2 - f1))
    return fundamental, im3


def intercept(p_in, fundamental_db, im3_db):
    """Input intercept of the lines fitted to the fundamental and the third-order product.

    Returns the intercept and both slopes. The input must span at least 20 dB.
    """
    p_in = np.asarray(p_in, dtype=float)
    if p_in.max() - p_in.min() < 20:
        raise ValueError("the input spans less than 20 dB")
    slope1, offset1 = np.polyfit(p_in, fundamental_db, 1)
    slope3, offset3 = np.polyfit(p_in, im3_db, 1)
    if slope3 - slope1 <= 0.5:
        raise ValueError(f"the slopes {slope1:.2f} and {slope3:.2f} do not meet")
    return (offset1 - offset3) / (slope3 - slope1), slope1, slope3


def two_tone(respond, p_dbm, f1=79e6, f2=81e6, bin_hz=1e6, points=4096):
    """Runs respond (port EMF samples to output samples, one period) at each available power per
    tone, and returns the output spectra's weaker fundamental and stronger IM3 in dBV."""
    sample_rate = bin_hz * points
    time = np.arange(points) / sample_rate
    fundamental_db, im3_db, spectra = [], [], []
    for power in p_dbm:
        emf = 2 * available_amplitude(power) * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
        frequency, spectrum = amplitude_spectrum(respond(emf, sample_rate), sample_rate)
        fundamental, im3 = two_tone_levels(frequency, spectrum, f1, f2)
        if im3 < 1e-12 * fundamental:
            raise ValueError(f"third-order product at {power} dBm is at the numerical floor")
        fundamental_db.append(20 * np.log10(fundamental))
        im3_db.append(20 * np.log10(im3))
        spectra.append(spectrum)
    return np.array(fundamental_db), np.array(im3_db), frequency, spectra


def fractional_bandwidth(frequency, magnitude, level_db=-6.0):
    """(f_high - f_low) / ((f_high + f_low) / 2) where the magnitude falls level_db from its peak,
    with f_low and f_high interpolated in dB between points."""
    frequency = np.asarray(frequency, dtype=float)
    db = 20 * np.log10(np.maximum(np.abs(magnitude), 1e-300))
    peak = int(np.argmax(db))
    threshold = db[peak] + level_db
    lower = np.nonzero(db[:peak] < threshold)[0]
    upper = np.nonzero(db[peak:] < threshold)[0]
    if not lower.size or not upper.size:
        raise ValueError("the response does not fall to the level on both sides of its peak")
    i = lower[-1]
    f_low = np.interp(threshold, [db[i], db[i + 1]], [frequency[i], frequency[i + 1]])
    j = peak + upper[0]
    f_high = np.interp(threshold, [db[j], db[j - 1]], [frequency[j], frequency[j - 1]])
    return (f_high - f_low) / ((f_high + f_low) / 2), f_low, f_high


def trapezoid(time, width, edge, amplitude=1.0):
    """A pulse from 0 of the given width at half height, with linear edges."""
    rise = np.clip(time / edge, 0, 1)
    fall = np.clip((width + edge - time) / edge, 0, 1)
    return amplitude * np.minimum(rise, fall)


def bvd_impedances(frequency, bvd):
    """Clamped and motional impedances of the Butterworth-Van Dyke transducer."""
    s = 2j * np.pi * frequency
    return 1 / (s * bvd["c0"]), bvd["rm"] + s * bvd["lm"] + 1 / (s * bvd["cm"])


def pulse_echo_transfer(frequency, bvd, receiver_impedance, receiver_gain, r_pulser=R_PORT):
    """Echo at the output per volt of pulser EMF.

    The pulser drives the transducer through r_pulser; the wave goes out with the motional current
    and comes back as an EMF in the motional arm, rm times that current (the scale is arbitrary,
    the shape is not), loaded by the clamped capacitance and the receiver's input impedance;
    receiver_gain is the output per volt at the port.
    """
    z_clamped, z_motional = bvd_impedances(frequency, bvd)
    z_transducer = z_clamped * z_motional / (z_clamped + z_motional)
    port_transmit = z_transducer / (r_pulser + z_transducer)
    motional_current = port_transmit / z_motional
    z_load = z_clamped * receiver_impedance / (z_clamped + receiver_impedance)
    port_receive = motional_current * bvd["rm"] * z_load / (z_motional + z_load)
    return port_receive * receiver_gain


def pulse_echo(transfer, width=2e-9, edge=0.5e-9, bin_hz=0.5e6, points=8192):
    """The echo of a trapezoid pulse through transfer (a function of frequency, zero at dc):
    time, echo, frequency, and the echo's spectrum magnitude."""
    sample_rate = bin_hz * points
    time = np.arange(points) / sample_rate
    frequency = np.fft.rfftfreq(points, 1 / sample_rate)
    h = np.zeros(len(frequency), dtype=complex)
    h[1:] = transfer(frequency[1:])
    spectrum = np.fft.rfft(trapezoid(time, width, edge)) * h
    return time, np.fft.irfft(spectrum, points), frequency, np.abs(spectrum)
