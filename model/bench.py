"""The model bench: block decks at the corner, their parameters, the model, the records.

Run by signoff as a command bench: SIGNOFF_HEADER and SIGNOFF_NETLIST hold the corner's models
and the listed cells, and every deck runs in SIGNOFF_DIR. Prints its figures as 'name = number'.
"""

import os
import pathlib
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from . import blocks, chain, distortion, parts, rawfile, records

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ("chain", "input", "stages", "sweeps", "noise_stage1", "noise_later")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# records
TWO_TONE_DBM = np.arange(-72.0, -47.0, 2.0)
PULSE_WIDTH = 1e-9
PULSE_EDGE = 0.2e-9
S11_BAND = (70e6, 90e6)


class SimulationError(Exception):
    pass


# the levels above the listed cells, which signoff's netlist does not hold: the tile, then the chip
LEVELS_ABOVE = (ROOT / "ip" / "okt_chan.spice", ROOT / "ip" / "okatank.spice")


def top_level(paths=LEVELS_ABOVE):
    """The levels above the cells without their includes: the cells come from the netlist that signoff gives."""
    lines = [line for path in paths for line in pathlib.Path(path).read_text().splitlines()]
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def prepare(folder, header, netlist):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # no result of an earlier run may be read
    for old in list(folder.glob("*.raw")) + [folder / f"{deck}.log" for deck in DECKS]:
        old.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if pathlib.Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    (folder / "okatank_top.spice").write_text(top_level())
    shutil.copyfile(ROOT / "bench" / "board.spice", folder / "board.spice")
    for deck in DECKS:
        shutil.copyfile(ROOT / "model" / "decks" / f"{deck}.spice", folder / f"{deck}.spice")


def simulate(folder, deck):
    folder = pathlib.Path(folder)
    log = folder / f"{deck}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{deck}.spice"], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-15:])
        raise SimulationError(f"deck {deck} failed (exit {done.returncode}), see {log}:\n{tail}")


@dataclass
class Result:
    high: chain.Chain
    low: chain.Chain
    noise: blocks.Noise
    frequency: np.ndarray
    transistor_high: np.ndarray
    transistor_low: np.ndarray
    transistor_port: np.ndarray
    noise_frequency: np.ndarray
    transistor_nf: np.ndarray
    figures: dict
    two_tone: tuple
    pulse_echo: tuple


def peak_db(response):
    return float(np.max(20 * np.log10(np.abs(response))))


def peak_error_db(model, transistors):
    """The model's peak gain less the transistors', as a magnitude."""
    return abs(peak_db(model) - peak_db(transistors))


def evaluate(folder, temp_c, vdd):
    """The model at the corner from the raw files in folder, against the transistor chain."""
    folder = pathlib.Path(folder)
    board = parts.board()
    loop = blocks.input_loop(folder / "input_gate.raw", folder / "input_source.raw")
    high = chain.Chain(board, loop, blocks.stages(folder / "stage_t1_hi.raw", folder / "stage_t2_hi.raw"), temp_c)
    low = chain.Chain(board, loop, blocks.stages(folder / "stage_t1_lo.raw", folder / "stage_t2_lo.raw"), temp_c)

    def tank1(frequency):
        s = 2j * np.pi * frequency
        return high.stages.g_t1 + s * high.stages.c_t1 + high.y_l1(s)

    noise = blocks.noise(folder / "noise_stage1.raw", folder / "noise_later.raw", tank1)

    # transistors
    chain_high = rawfile.read(folder / "chain_hi.raw", ("v(out)", "v(port)"))
    chain_low = rawfile.read(folder / "chain_lo.raw", ("v(out)", "v(port)"))
    chain_noise = rawfile.read(folder / "chain_noise.raw", ("inoise_spectrum",))
    frequency = np.real(chain_high["frequency"])
    if not np.array_equal(frequency, np.real(chain_low["frequency"])):
        raise ValueError("the chain's two ranges were swept on different grids")
    noise_frequency = np.real(chain_noise["frequency"])
    transistor_nf = 10 * np.log10(np.real(chain_noise["inoise_spectrum"]) ** 2
                                  / (4 * blocks.BOLTZMANN * chain.T_SOURCE * chain.R_SOURCE))

    # distortion, low range
    curves = (distortion.stage1(folder / "sweep_stage1.raw"),
              distortion.stage2(folder / "sweep_stage2_lo.raw", vdd),
              *distortion.followers(folder / "sweep_followers.raw"))
    cascade_low = distortion.Cascade(low, *curves)
    fundamental, im3, tone_frequency, spectra = records.two_tone(cascade_low.respond, TWO_TONE_DBM)
    iip3, slope1, slope3 = records.intercept(TWO_TONE_DBM, fundamental, im3)

    # pulse-echo, high range, and the transducer alone into 50 ohm
    bvd = parts.transducer()

    def through_chain(f):
        return records.pulse_echo_transfer(f, bvd, high.input_impedance(f), high.port_to_output(f))

    def into_50_ohm(f):
        return records.pulse_echo_transfer(f, bvd, np.full(len(f), chain.R_SOURCE), np.ones(len(f)))

    echo = records.pulse_echo(through_chain, PULSE_WIDTH, PULSE_EDGE)
    bandwidth, _, _ = records.fractional_bandwidth(echo[2], echo[3])
    reference = records.pulse_echo(into_50_ohm, PULSE_WIDTH, PULSE_EDGE)
    bandwidth_50, _, _ = records.fractional_bandwidth(reference[2], reference[3])

    model_high = high.gain(frequency)
    model_low = low.gain(frequency)
    band = (frequency >= S11_BAND[0]) & (frequency <= S11_BAND[1])
    _, nf = high.noise(noise_frequency, noise)
    at80 = int(np.argmin(np.abs(noise_frequency - blocks.F_MODEL)))
    figures = {
        "err_db": peak_error_db(model_high, chain_high["v(out)"]),
        "peak_db": peak_db(model_high),
        "peak_tr_db": peak_db(chain_high["v(out)"]),
        "peak_lo_db": peak_db(model_low),
        "peak_lo_tr_db": peak_db(chain_low["v(out)"]),
        "err_lo_db": peak_error_db(model_low, chain_low["v(out)"]),
        "s11_hi_db": float(np.max(20 * np.log10(np.abs(high.s11(frequency[band]))))),
        "s11_hi_tr_db": float(np.max(20 * np.log10(np.abs(chain_high["v(port)"][band] - 1)))),
        "nf_db": float(nf[at80]),
        "nf_tr_db": float(transistor_nf[at80]),
        "iip3_lo_dbm": float(iip3),
        "fundamental_slope": float(slope1),
        "im3_slope": float(slope3),
        "pe_bw_pct": 100 * bandwidth,
        "pe_bw_50ohm_pct": 100 * bandwidth_50,
    }
    return Result(high, low, noise, frequency, chain_high["v(out)"], chain_low["v(out)"],
                  chain_high["v(port)"], noise_frequency, transistor_nf, figures,
                  (TWO_TONE_DBM, fundamental, im3, tone_frequency, spectra), echo)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: the model bench runs under signoff")
    return value


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        prepare(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        for deck in DECKS:
            simulate(folder, deck)
        result = evaluate(folder, float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD")))
    except (SimulationError, rawfile.RawError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
