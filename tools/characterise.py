#!/usr/bin/env python3
"""Runs the benches of characterise/okatank.toml at every corner and writes doc/characterisation.md."""

import argparse
import dataclasses
import math
import pathlib
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "characterise/okatank.toml"
OUT = pathlib.Path("build/characterise")
DOC = ROOT / "doc" / "characterisation.md"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
NETLIST = "reference, legs, core, filter and buffer extracted, pads schematic"
EXTRACTED = tuple(f"* {cell}, extracted by Magic" for cell in ("okt_ref", "okt_leg", "okt_core", "okt_sk", "okt_buf"))
WORKERS = 3
SAMPLES = 30
SEED = 0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


@dataclasses.dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    unit: str
    worst: str
    about: str


# worst: "min" when the lowest value is the worst, "max" when the highest is, "abs" for the largest change either way
FIGURES = (
    Figure("compression", "p1db_hi_dbm", "dBm", "min", "Input 1 dB compression, high range"),
    Figure("compression", "p1db_lo_dbm", "dBm", "min", "Input 1 dB compression, low range"),
    Figure("compression", "gain_small_hi_db", "dB", "min", "Gain at the sweep's lowest level, high range"),
    Figure("compression", "gain_small_lo_db", "dB", "min", "Gain at the sweep's lowest level, low range"),
    Figure("compression", "expansion_hi_db", "dB", "max", "Greatest gain rise above the lowest level's, high range"),
    Figure("compression", "expansion_lo_db", "dB", "max", "Greatest gain rise above the lowest level's, low range"),
    Figure("psrr", "supply_gain_hi_db", "dB", "max", "Supply to output gain at 80 MHz, high range"),
    Figure("psrr", "supply_gain_lo_db", "dB", "max", "Supply to output gain at 80 MHz, low range"),
    Figure("overload", "gain_before_db", "dB", "min", "High-range gain of the 1 mV tone before the burst"),
    Figure("overload", "change_0u5_db", "dB", "abs", "Gain change 0.5 us after the burst"),
    Figure("overload", "change_2u_db", "dB", "abs", "Gain change 2 us after the burst"),
    Figure("overload", "change_10u_db", "dB", "abs", "Gain change 10 us after the burst"),
    Figure("noise_band", "nf_60_db", "dB", "max", "Noise figure at 60 MHz, high range"),
    Figure("noise_band", "nf_70_db", "dB", "max", "Noise figure at 70 MHz, high range"),
    Figure("noise_band", "nf_80_db", "dB", "max", "Noise figure at 80 MHz, high range"),
    Figure("noise_band", "nf_90_db", "dB", "max", "Noise figure at 90 MHz, high range"),
    Figure("noise_band", "nf_100_db", "dB", "max", "Noise figure at 100 MHz, high range"),
    Figure("noise_band", "nf_band_max_db", "dB", "max", "Highest noise figure from 60 to 100 MHz, high range"),
    Figure("two_tone", "iip3_45_dbm", "dBm", "min", "Low-range input intercept, two tones of -45 dBm"),
    Figure("two_tone", "iip3_35_dbm", "dBm", "min", "Low-range input intercept, two tones of -35 dBm"),
    Figure("absmax", "static_max_v", "V", "max", "Largest voltage across a transistor's terminals, no signal"),
    Figure("absmax", "burst_limit_dbm", "dBm", "min", "Largest 1 us port burst within the rating, high range"),
    Figure("absmax", "range_low_v", "V", "max", "Range pin's lowest voltage within the rating"),
    Figure("absmax", "range_high_v", "V", "min", "Range pin's highest voltage within the rating"),
)
SPREAD = (
    Figure("mismatch", "gain_hi_db", "dB", "", "High-range gain at 80 MHz"),
    Figure("mismatch", "phase_hi_deg", "deg", "", "High-range phase at 80 MHz, output against available port voltage"),
)
LONG_FIRST = ("compression", "two_tone", "absmax", "overload", "psrr", "noise_band")

HEAD = """# Characterisation

These figures characterise the receive preamplifier beyond the specification's rows. They were simulated
outside CI on the {netlist}, with the 50 ohm port, the board parts of the sign-off benches and the 2 pF ADC
load, at the five corners of the specification. Each corner is one `signoff sim` run of
characterise/okatank.toml, and each figure is shown at tt and at its worst corner. The transient benches
feed the port through 50 ohm; all but the two-tone bench start from a 10 us supply ramp.

Input power is the available power of the source, (EMF / 2)^2 / (2 x 50 ohm). The compression bench steps
an 80 MHz tone by 1 dB every 200 ns from -50 dBm, up to -26 dBm in the high range and -14 dBm in the low
range. Each level is reached by a 25 ns ramp in dB, and its gain is read over the last 100 ns (8 periods)
under a Hann window. The high range is swept first, then the range pin falls and the low range is swept
1 us later. The 1 dB point is interpolated between levels against the gain of the -50 dBm level.

The two-tone bench runs the low range with tones at 79 and 81 MHz of equal available power, four levels
5 dB apart from -50 dBm a tone, each held 1.25 us, from the settled operating point. Over each level's last
1 us, under a Hann window, it reads the tones and the third-order products at 77 and 83 MHz, and gives the
input intercept of that level as the input power a tone plus half the products' distance under the tones.
The step is held to 0.1 ns.

The absolute-maximum bench runs 1 us bursts at 80 MHz in the high range, from -36 dBm available up by 2 dB
every 3 us, then sweeps the range pin from -1 to 2.98 V through its pad at the operating point. A post
script (tools/absmax.py) reads the simulated netlist and gives each transistor's largest drain-source,
gate-source and gate-drain voltage. The rating is the 1.95 V to which the kit states its 1.8 V transistors'
models valid, or the largest voltage that the supply alone puts across a transistor where that is higher:
at 1.98 V the switches and inverters across the supply see the supply itself, and a burst may add nothing. The burst limit is the highest burst whose peak stays within the rating, and the
range pin's window is the span about vdd within which every transistor does.

The supply gain is the 80 MHz gain from an AC source in series with the supply to the output, taken at the
operating point with the port terminated in 50 ohm. A positive figure means that supply ripple at 80 MHz
reaches the output amplified.

The overload bench runs a 1 mV available tone in the high range and adds a 1 us burst of 0.5 V available
(1 V EMF peak) whose envelope rises and falls over 50 ns. The gain is read over 125 ns windows (10 periods,
Hann weighted) that start 0.5, 2 and 10 us after the burst's end, and each change is given against the gain
read before the burst. The worst corner is the one with the largest change of either sign.

In the compression and overload benches the ESD diodes to vss of the four signal pads are simulated without
their sidewall junction, which is 3 fF of a pad's 215 fF at 0 V. With the kit's sidewall potential of
0.2 V, ngspice stops a transient as soon as such a diode reaches 0.1 V of forward bias. The overload burst
drives the pads past that point, and so does the low-range compression sweep at -12 dBm on the unaltered
pads.

The noise figure is taken from .noise against a 50 ohm source at 290 K on a 1 MHz grid.

"""


def figures(output, names):
    """The named figures printed as 'name = number'; a missing, repeated or garbled one raises."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {text!r}")
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    return found


def worst(values, sense):
    """(corner, value) of the worst corner; the first listed wins a tie."""
    if not values:
        raise ValueError("no values to judge")
    keys = {"min": lambda item: -item[1], "max": lambda item: item[1], "abs": lambda item: abs(item[1])}
    if sense not in keys:
        raise ValueError(f"unknown sense {sense!r}")
    return max(values.items(), key=keys[sense])


def spread(values):
    """Mean, sample standard deviation, least and greatest."""
    if len(values) < 2:
        raise ValueError("a spread needs two values or more")
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def read_runs(folder, bench, count):
    """The run logs of one signoff sim call, each with its post script's output where it has one; each
    must exist, and its drawn blocks must be the extracted ones."""
    runs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if len(runs) != count:
        raise ValueError(f"{folder}: {len(runs)} run logs of {bench}, expected {count}")
    texts = []
    for log in runs:
        cells = log.with_name("cells.spice")
        text = cells.read_text() if cells.is_file() else ""
        missing = [header for header in EXTRACTED if header not in text]
        if missing:
            raise ValueError(f"{log.parent}: not simulated from the extracted layouts ({', '.join(missing)} missing)")
        post = log.with_name("post.log")
        texts.append(log.read_text(errors="replace") + (post.read_text(errors="replace") if post.is_file() else ""))
    return texts


def simulate(bench, corner, samples=0, cores=1):
    """Runs one bench at one corner through signoff; returns its run logs, or raises."""
    folder = OUT / (f"{bench}.{corner}" + (f".samples{samples}" if samples else ""))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(cores), "--seed", str(SEED),
               "--out", str(folder)]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"{bench} at {corner}: exit {done.returncode}", flush=True)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited {done.returncode}: {done.stdout.strip()[-600:]}")
    return read_runs(ROOT / folder, bench, samples or 1)


def collect(bench, corner, names):
    try:
        return figures(simulate(bench, corner)[0], names)
    except (RuntimeError, ValueError) as error:
        return error


def cell(value, unit):
    return f"{value:.2f} {unit}"


def corner_table(results):
    lines = ["| Figure | tt | Worst | Worst corner | Bench | Netlist |", "|---|---|---|---|---|---|"]
    failures = []
    for figure in FIGURES:
        runs = results[figure.bench]
        broken = [corner for corner in CORNERS if isinstance(runs[corner], Exception)]
        failures += [f"{figure.bench} at {corner}: {runs[corner]}" for corner in broken]
        typical = "failed" if "tt" in broken else cell(runs["tt"][figure.name], figure.unit)
        if broken:
            low, where = f"not known ({', '.join(broken)} failed)", ""
        else:
            where, value = worst({corner: runs[corner][figure.name] for corner in CORNERS}, figure.worst)
            low = cell(value, figure.unit)
        lines.append(f"| {figure.about} | {typical} | {low} | {where} | {figure.bench} | {NETLIST} |")
    return lines, list(dict.fromkeys(failures))


def spread_table(samples):
    lines = [f"| Figure | Mean | Sigma | Least | Greatest | Bench | Corner | Netlist |", "|---|---|---|---|---|---|---|---|"]
    if isinstance(samples, Exception):
        return lines + [f"| {figure.about} | failed | | | | {figure.bench} | tt, {SAMPLES} samples | {NETLIST} |"
                        for figure in SPREAD], [f"mismatch at tt: {samples}"]
    for figure in SPREAD:
        mean, sigma, least, greatest = spread([run[figure.name] for run in samples])
        numbers = " | ".join(f"{value:.3f} {figure.unit}" for value in (mean, sigma, least, greatest))
        lines.append(f"| {figure.about} | {numbers} | {figure.bench} | tt, {SAMPLES} samples | {NETLIST} |")
    return lines, []


def document(results, samples):
    corner_lines, failures = corner_table(results)
    spread_lines, missed = spread_table(samples)
    failures += missed
    text = ["<!-- generated by make characterise (python3 tools/characterise.py); do not edit -->",
            HEAD.format(netlist=NETLIST).rstrip(), "", "## Corners", "", *corner_lines, "",
            "## Mismatch", "",
            f"The high-range gain and phase at 80 MHz were simulated on {SAMPLES} mismatch samples with fixed seeds at tt.",
            "", *spread_lines, ""]
    if failures:
        text += ["## Failed runs", "", *(f"- {failure}" for failure in failures), ""]
    return "\n".join(text), failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS, help="signoff runs at once")
    workers = parser.parse_args().workers
    start = time.monotonic()
    names = {}
    for figure in FIGURES:
        names.setdefault(figure.bench, []).append(figure.name)

    # mismatch takes every worker, then one corner a worker
    try:
        samples = [figures(text, [figure.name for figure in SPREAD])
                   for text in simulate("mismatch", "tt", SAMPLES, workers)]
    except (RuntimeError, ValueError) as error:
        samples = error
    jobs = [(bench, corner) for bench in LONG_FIRST for corner in CORNERS]
    with ThreadPoolExecutor(workers) as pool:
        done = dict(zip(jobs, pool.map(lambda job: collect(*job, names[job[0]]), jobs)))
    results = {bench: {corner: done[bench, corner] for corner in CORNERS} for bench in LONG_FIRST}

    text, failures = document(results, samples)
    DOC.write_text(text)
    minutes = (time.monotonic() - start)/60
    print(f"wrote {DOC.relative_to(ROOT)} in {minutes:.1f} minutes")
    if failures:
        print("\n".join(["failed:", *failures]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
