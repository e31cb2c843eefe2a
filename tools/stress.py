"""Voltage stress on the 1.8 V transistors of a run, judged in two groups.

SkyWater's SKY130 device details hold the 1.8 V FET models from 0 to 1.95 V on VDS and VGS. The
transistors of the signal path and the bias lines (every pair of terminals but those listed in
ACROSS_RAILS) are held to those 1.95 V. Inverters, pull-ups and switch gates that are driven from rail to
rail sit across the supply by design, and at the fast corners' 1.98 V the supply alone passes 1.95 V with no
signal at all: their pairs are judged apart, as their largest excess over the supply.

Transistors are taken from the schematic netlists, since an extracted netlist renames its devices, and each
terminal is read as the simulated node of its net: inside a cell simulated from a flat (extracted) netlist
the net n of instance x1 is the node x1_n, as the extraction names it.

Used by tools/burst.py (bench/burst.spice) and tools/absmax.py (characterise/absmax.spice).
"""

import dataclasses
import pathlib
import re

import numpy as np

TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
RATING_V = 1.95
# a pair across the rails may pass the supply by this much during a signal
RAIL_EXCESS_V = 0.05
PAIRS = ("ds", "gs", "gd")

# (cell, instance): the pairs that sit across the rails by design
ACROSS_RAILS = {
    # range buffer: inverters from the pin's pad to the switch gates
    ("okt_gain", "xn1"): PAIRS,
    ("okt_gain", "xp1"): PAIRS,
    ("okt_gain", "xn2"): PAIRS,
    ("okt_gain", "xp2"): PAIRS,
    # the in-phase inverter that drives the gates' step capacitor, and the falling edge's diode on rgate
    ("okt_gain", "xn3"): PAIRS,
    ("okt_gain", "xp3"): PAIRS,
    ("okt_gain", "xnd"): PAIRS,
    # range switches: gates driven rail to rail; their channels (ds) are the signal path's
    ("okt_gain", "xmd"): ("gs", "gd"),
    ("okt_gain", "xmp"): ("gs", "gd"),
    # the range pin's weak pull-up, gate on vss and source on vdd
    ("okt_pad_range", "xpu"): PAIRS,
    # reference: the enable's inverters and off switches, the start-up, the supply detector and its resets,
    # the three timers, their inverters and the charge nand; only the constant-gm core and xme are bias
    ("okt_ref", "xie1n"): PAIRS,
    ("okt_ref", "xie1p"): PAIRS,
    ("okt_ref", "xie2n"): PAIRS,
    ("okt_ref", "xie2p"): PAIRS,
    ("okt_ref", "xie3n"): PAIRS,
    ("okt_ref", "xie3p"): PAIRS,
    ("okt_ref", "xoffp"): PAIRS,
    ("okt_ref", "xoffn"): PAIRS,
    ("okt_ref", "xsen"): PAIRS,
    ("okt_ref", "xms"): PAIRS,
    ("okt_ref", "xmk"): PAIRS,
    ("okt_ref", "xrkr"): PAIRS,
    ("okt_ref", "xpd"): PAIRS,
    ("okt_ref", "xpw"): PAIRS,
    ("okt_ref", "xpws"): PAIRS,
    ("okt_ref", "xph"): PAIRS,
    ("okt_ref", "xbl"): PAIRS,
    ("okt_ref", "xmd"): PAIRS,
    ("okt_ref", "xpt"): PAIRS,
    ("okt_ref", "xtr"): PAIRS,
    ("okt_ref", "xtp"): PAIRS,
    ("okt_ref", "xi1n"): PAIRS,
    ("okt_ref", "xi1p"): PAIRS,
    ("okt_ref", "xi2n"): PAIRS,
    ("okt_ref", "xi2p"): PAIRS,
    ("okt_ref", "xpk"): PAIRS,
    ("okt_ref", "xkc"): PAIRS,
    ("okt_ref", "xw1n"): PAIRS,
    ("okt_ref", "xw1p"): PAIRS,
    ("okt_ref", "xw2n"): PAIRS,
    ("okt_ref", "xw2p"): PAIRS,
    ("okt_ref", "xw3n"): PAIRS,
    ("okt_ref", "xw3p"): PAIRS,
    ("okt_ref", "xpg"): PAIRS,
    ("okt_ref", "xgc"): PAIRS,
    ("okt_ref", "xg1n"): PAIRS,
    ("okt_ref", "xg1p"): PAIRS,
    ("okt_ref", "xg2n"): PAIRS,
    ("okt_ref", "xg2p"): PAIRS,
    ("okt_ref", "xi3na"): PAIRS,
    ("okt_ref", "xi3nb"): PAIRS,
    ("okt_ref", "xi3pa"): PAIRS,
    ("okt_ref", "xi3pb"): PAIRS,
    # legs: the boost's gate pass and hold-off, the boost itself (off, its drain on vss through the sink),
    # and the boost switch, whose gate wk is driven rail to rail
    ("okt_leg", "xpbg"): PAIRS,
    ("okt_leg", "xpbu"): PAIRS,
    ("okt_leg", "xpb"): PAIRS,
    ("okt_leg", "xsb"): ("gs", "gd"),
    # the fast-charge switch and the receivers' standby pull-down: gates driven rail to rail
    ("okt_lna", "xmsw"): ("gs", "gd"),
    # chg's hold capacitor: gate on vdd, channel on chg, so that it holds the supply while chg is low
    ("okt_lna", "xch"): ("gs", "gd"),
    ("okt_rcv", "xsl"): ("gs", "gd"),
    # the buffer's standby pull-downs: gates driven rail to rail
    ("okt_buf", "xsi"): ("gs", "gd"),
    ("okt_buf", "xso"): ("gs", "gd"),
}


class NetlistError(Exception):
    pass


def logical_lines(path, folder, seen=None):
    """The lines of a SPICE file with continuations joined and relative includes expanded."""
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
                out.extend(logical_lines(folder / target, folder, seen))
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


@dataclasses.dataclass(frozen=True)
class Device:
    path: str        # schematic path, such as xdut.xchain.xcore.xlna.xm1
    cell: str        # the subcircuit that holds it
    name: str        # its instance name in that subcircuit
    drain: str       # simulated node names
    gate: str
    source: str

    def judged(self, pair):
        """'rail' where the pair sits across the rails by design, else 'signal'."""
        return "rail" if pair in ACROSS_RAILS.get((self.cell, self.name), ()) else "signal"


def instances(body):
    """Each subcircuit instance of a body as (name, pins, model)."""
    for words in body:
        if not words[0].startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise NetlistError(f"instance {words[0]} names no subcircuit")
        yield words[0], nodes[:-1], nodes[-1]


def is_flat(body, subcircuits):
    """A body that places no subcircuit of the design's own: a drawn cell's extracted netlist."""
    return not any(model in subcircuits for _, _, model in instances(body))


def schematic_cells(folder, names):
    """The schematic definitions of the named cells from folder/<cell>.spice and what they include."""
    found = {}
    for name in names:
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise NetlistError(f"no schematic {path} for the drawn cell {name}")
        found.update(parse(logical_lines(path, folder))[0])
    return found


def devices(folder, schematics=pathlib.Path("ip"), drawn=None):
    """Every kit transistor of the run in folder, named as in the schematic, with its simulated nodes.

    The run's netlist is run.sp with the files it includes. A cell that is simulated from a flat netlist
    and has a schematic in the folder schematics is walked in its schematic, its inner nets named as the
    extraction names them; drawn, where given, names those cells instead.
    """
    folder = pathlib.Path(folder)
    simulated, top = parse(logical_lines(folder / "run.sp", folder))
    if drawn is None:
        drawn = [name for name, (_, body) in simulated.items()
                 if is_flat(body, simulated) and (pathlib.Path(schematics) / f"{name}.spice").is_file()]
    schematic = schematic_cells(pathlib.Path(schematics), drawn) if drawn else {}
    found = []

    def place(prefix, name, model, full, definitions):
        """The ports of model in definitions mapped to the nets full, with the cell's name."""
        if model not in definitions:
            raise NetlistError(f"{prefix}{name}: no subcircuit {model}")
        ports, inner = definitions[model]
        if len(ports) != len(full):
            raise NetlistError(f"{prefix}{name}: {len(full)} pins for {model}'s {len(ports)}")
        mapping = dict(zip(ports, full))
        mapping["@cell"] = model
        return inner, mapping

    def transistor(prefix, name, full, nets):
        if len(full) != 4:
            raise NetlistError(f"{prefix}{name}: a transistor with {len(full)} pins")
        found.append(Device(prefix + name, nets.get("@cell", ""), name, full[0], full[1], full[2]))

    def walk(body, prefix, nets):
        """The simulated hierarchy: an inner net n of instance path p is the node p.n."""
        for name, pins, model in instances(body):
            full = [nets.get(pin, pin if pin == "0" else prefix + pin) for pin in pins]
            if model in TRANSISTORS:
                transistor(prefix, name, full, nets)
            elif model.startswith("sky130_fd_pr__"):
                continue
            elif model in drawn:
                inner, mapping = place(prefix, name, model, full, schematic)
                walk_flat(inner, f"{prefix}{name}.", mapping, f"{prefix}{name}.")
            else:
                inner, mapping = place(prefix, name, model, full, simulated)
                walk(inner, f"{prefix}{name}.", mapping)

    def walk_flat(body, prefix, nets, node_prefix, joined=""):
        """Inside a flat cell: the net n of inner instances a.b is the node node_prefix + a_b_n."""
        for name, pins, model in instances(body):
            full = [nets.get(pin, pin if pin == "0" else node_prefix + joined + pin) for pin in pins]
            if model in TRANSISTORS:
                transistor(prefix, name, full, nets)
            elif model.startswith("sky130_fd_pr__"):
                continue
            else:
                inner, mapping = place(prefix, name, model, full, schematic)
                walk_flat(inner, f"{prefix}{name}.", mapping, node_prefix, f"{joined}{name}_")

    walk(top, "", {})
    if not found:
        raise NetlistError("no kit transistor in the netlist")
    return found, top


def nodes(found):
    """Every simulated node that the devices' terminals need, ground left out."""
    return sorted({node for device in found for node in (device.drain, device.gate, device.source)} - {"0"})


def stress(found, vectors, rows):
    """Each judged pair's peak over the given rows: [(group, peak, excess over the supply, where)].

    The excess is the largest of |V| - v(vdd) over the rows, at the same time point.
    """
    if not np.any(rows):
        raise NetlistError("a window holds no time point")
    if "v(vdd)" not in vectors:
        raise NetlistError("the raw file lacks node vdd")
    supply = np.real(vectors["v(vdd)"])[rows]

    def node(name):
        if name == "0":
            return np.zeros(np.count_nonzero(rows))
        if f"v({name})" not in vectors:
            raise NetlistError(f"the raw file lacks node {name}")
        return np.real(vectors[f"v({name})"])[rows]

    result = []
    for device in found:
        d, g, s = node(device.drain), node(device.gate), node(device.source)
        for pair, across in (("ds", np.abs(d - s)), ("gs", np.abs(g - s)), ("gd", np.abs(g - d))):
            where = f"{device.path} ({pair}; drain {device.drain}, gate {device.gate}, source {device.source})"
            result.append((device.judged(pair), float(across.max()), float((across - supply).max()), where))
    return result


def worst(found, vectors, rows):
    """(largest signal-path voltage, its pair, largest excess of a rail pair over the supply, its pair)."""
    pairs = stress(found, vectors, rows)
    signal = [(peak, where) for group, peak, _, where in pairs if group == "signal"]
    rail = [(excess, where) for group, _, excess, where in pairs if group == "rail"]
    if not signal:
        raise NetlistError("no signal-path pair to judge")
    peak, where = max(signal)
    excess, rail_where = max(rail) if rail else (float("-inf"), "none")
    return peak, where, excess, rail_where


def within(peak, excess):
    return peak <= RATING_V and excess <= RAIL_EXCESS_V
