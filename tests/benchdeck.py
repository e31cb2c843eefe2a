"""Run a bench deck of bench/ with a known network in place of the chain."""

import math
import pathlib
import subprocess
import tempfile

from tools.characterise import figures  # noqa: F401

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23


def substitute(deck_text, stand_in, temp_c, vdd=1.8):
    """The deck with its includes dropped and its device-under-test paragraph replaced."""
    lines = deck_text.splitlines()
    out = [lines[0], f".param vdd={vdd}", f".temp {temp_c}"]
    index = 1
    replaced = False
    while index < len(lines):
        line = lines[index]
        if line.startswith(".include "):
            index += 1
            continue
        if line.strip() == "* device under test":
            out.append(stand_in.rstrip())
            while index < len(lines) and lines[index].strip():
                index += 1
            replaced = True
            continue
        out.append(line)
        index += 1
    if not replaced:
        raise ValueError("deck has no '* device under test' paragraph")
    return "\n".join(out) + "\n"


def run(bench, case, temp_c=27.0, params="", folder="bench"):
    """Runs <folder>/<bench>.spice with tests/cases/<case>.spice; returns (exit code, output).

    params holds .param lines that the stand-in reads, such as the time its settling starts.
    """
    stand_in = (ROOT / "tests" / "cases" / f"{case}.spice").read_text() + params
    deck = substitute((ROOT / folder / f"{bench}.spice").read_text(), stand_in, temp_c)
    with tempfile.TemporaryDirectory() as work:
        path = pathlib.Path(work) / "deck.spice"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True,
                              text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def tank_gain_db(freq, gm, resistance, f0, q):
    """gm times the magnitude of a parallel RLC tank, in dB."""
    detune = q * (freq / f0 - f0 / freq)
    return 20 * math.log10(gm * resistance / math.sqrt(1 + detune * detune))


def pad_noise_figure_db(shunt, temp_c, source=50.0):
    """NF of a noiseless amplifier behind a shunt resistor at temp_c, source at 290 K."""
    return 10 * math.log10(1 + (temp_c + 273.15) / 290.0 * source / shunt)
