"""Peak voltage across every 1.8 V transistor of a run, burst by burst and against the range pin.

Run by signoff after characterise/absmax.spice (post): reads the netlist that the run simulated
(run.sp and the files it includes from the run folder) and the raw files that the deck wrote, and
prints figures as 'name = number'.
"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import rawfile  # noqa: E402

TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
# SkyWater's SKY130 device details: the 1.8 V FET models hold from 0 to 1.95 V on VDS and VGS
RATING_V = 1.95


class NetlistError(Exception):
    pass


def logical_lines(path, folder, seen=None):
    """The lines of a SPICE file with continuations joined and includes from its own folder expanded."""
    seen = set() if seen is None else seen
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    seen.add(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.startswith("*") else ""
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    out = []
    for line in lines:
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            target = pathlib.Path(name)
            if not target.is_absolute():
                target = folder / target
                out.extend(logical_lines(target, folder, seen))
            continue
        out.append(line)
    return out


def parse(lines):
    """Subcircuits {name: (ports, body lines)} and the top level's lines, all in lower case."""
    subcircuits, top, current = {}, [], None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


SUFFIX = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf])?[a-z]*", text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parameters(top, names):
    """The numeric .param values of the top level that names asks for; each must be there once."""
    found = {}
    for words in top:
        if words[0] != ".param":
            continue
        for word in re.findall(r"(\w+)\s*=\s*([^\s{}]+|\{[^}]*\})", " ".join(words[1:])):
            if word[0] in names:
                value = number(word[1])
                if found.get(word[0], value) != value:
                    raise NetlistError(f".param {word[0]} is given two values")
                found[word[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise NetlistError(f"the netlist has no .param {', '.join(missing)}")
    return found


def transistors(subcircuits, top):
    """Each kit transistor as (path, drain, gate, source, bulk) with the full names of its nets."""
    found = []

    def walk(body, prefix, nets):
        for words in body:
            if not words[0].startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"instance {prefix}{words[0]} names no subcircuit")
            model, pins = nodes[-1], nodes[:-1]
            full = [nets.get(pin, pin if pin == "0" else prefix + pin) for pin in pins]
            if model in TRANSISTORS:
                if len(full) != 4:
                    raise NetlistError(f"{prefix}{words[0]}: a transistor with {len(full)} pins")
                found.append((prefix + words[0], *full))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(full):
                    raise NetlistError(f"{prefix}{words[0]}: {len(full)} pins for {model}'s {len(ports)}")
                walk(inner, prefix + words[0] + ".", dict(zip(ports, full)))
            elif model.startswith("sky130_fd_pr__"):
                continue
            else:
                raise NetlistError(f"{prefix}{words[0]}: no subcircuit {model}")

    walk(top, "", {})
    if not found:
        raise NetlistError("no kit transistor in the netlist")
    return found


def peaks(devices, vectors, rows):
    """For each device, the largest |VDS|, |VGS| and |VGD| over the given rows of the raw vectors."""
    def node(name):
        if name == "0":
            return np.zeros(np.count_nonzero(rows))
        if f"v({name})" not in vectors:
            raise NetlistError(f"the raw file lacks node {name}")
        return np.real(vectors[f"v({name})"])[rows]

    result = []
    for path, drain, gate, source, _ in devices:
        d, g, s = node(drain), node(gate), node(source)
        pairs = {"ds": np.abs(d - s).max(), "gs": np.abs(g - s).max(), "gd": np.abs(g - d).max()}
        pair = max(pairs, key=pairs.get)
        result.append((pairs[pair], f"{path} ({pair}; drain {drain}, gate {gate}, source {source})"))
    return result


def worst(devices, vectors, rows):
    if not np.any(rows):
        raise NetlistError("a window holds no time point")
    return max(peaks(devices, vectors, rows))


def main(folder):
    folder = pathlib.Path(folder)
    subcircuits, top = parse(logical_lines(folder / "run.sp", folder))
    devices = transistors(subcircuits, top)
    bursts = rawfile.read(folder / "absmax_bursts.raw", ("time",))
    sweep = rawfile.read(folder / "absmax_range.raw", ("v(range)",))
    settings = parameters(top, ("vdd", "t_first", "t_burst", "t_period", "t_edge", "p_first", "p_step", "bursts"))

    time = np.real(bursts["time"])
    quiet = (time > settings["t_first"] - 1e-6) & (time < settings["t_first"])
    static, where = worst(devices, bursts, quiet)
    # where the supply itself puts more than the kit's figure across a device, the signal may add nothing
    rating = max(RATING_V, static)
    print(f"rating_v = {rating:.3f}")
    print(f"static_max_v = {static:.4f}")
    print(f"static device {where}")

    limit = None
    first_over = None
    for k in range(int(settings["bursts"])):
        start = settings["t_first"] + k * settings["t_period"]
        window = (time >= start) & (time < start + settings["t_burst"] + 2 * settings["t_edge"] + 200e-9)
        peak, device = worst(devices, bursts, window)
        level = settings["p_first"] + k * settings["p_step"]
        print(f"burst {level:+.1f} dBm: {peak:.3f} V at {device}")
        if peak <= rating and first_over is None:
            limit = level
        elif first_over is None:
            first_over = (level, peak, device)
    if limit is None:
        raise NetlistError(f"the first burst already passes {rating:.2f} V")
    print(f"burst_limit_dbm = {limit:.1f}")
    if first_over is None:
        print("note: no burst passed the rating; the limit is the sweep's last level")
    else:
        print(f"first over: {first_over[0]:+.1f} dBm, {first_over[1]:.3f} V at {first_over[2]}")

    pin = np.real(sweep["v(range)"])
    inside = [value <= rating for value, _ in
              (worst(devices, sweep, np.arange(len(pin)) == index) for index in range(len(pin)))]
    if not inside[int(np.argmin(np.abs(pin - settings["vdd"])))]:
        raise NetlistError("the range pin held at vdd already passes the rating")
    order = np.argsort(pin)
    pin, inside = pin[order], np.array(inside)[order]
    home = int(np.argmin(np.abs(pin - settings["vdd"])))
    low, high = home, home
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(pin) - 1 and inside[high + 1]:
        high += 1
    print(f"range_low_v = {pin[low]:.3f}")
    print(f"range_high_v = {pin[high]:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (NetlistError, rawfile.RawError, KeyError, ValueError, OSError) as error:
        sys.exit(f"absmax: {error}")
