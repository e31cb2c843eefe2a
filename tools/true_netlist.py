#!/usr/bin/env python3
"""Takes the metal4-to-metal3 overlap that Magic counts twice out of an extracted netlist.

The kit's Magic tech file puts the MIM layer on a plane after metal4, so the capm between a MIM's
top plate and its bottom plate does not shield them: Magic adds their overlap capacitance to the
C line between the MIM's two nets, while cap_mim_m3_1's model already holds it. The overlap covers
the top plate's metal4, which the kit's generator draws 0.195 um inside the capm on each side; metal4
that wiring adds over a capm's edge is not in the netlist and stays counted.

    python3 tools/true_netlist.py build/extracted/CELL.spice build/true/CELL.spice
"""

import os
import pathlib
import sys

MIM = "sky130_fd_pr__cap_mim_m3_1"
RULE = ["defaultoverlap", "allm4", "metal4", "allm3", "metal3"]
# capm edge to the top plate's metal4: mimcc 0.2 inside, metal4 0.005 around it
INSET_UM = 2 * (0.2 - 0.005)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def fail(reason):
    sys.exit(f"true_netlist: {reason}")


def number(text):
    """A SPICE number such as 1.2e-15, 79f or 2.8954k; None if it is none."""
    text = text.lower()
    for suffix in ("meg", *"tgkmunpf"):
        if text.endswith(suffix):
            text, factor = text[:-len(suffix)], SCALE[suffix]
            break
    else:
        factor = 1.0
    try:
        return float(text) * factor
    except ValueError:
        return None


def overlap_af_per_um2():
    """The kit's metal4-over-metal3 area capacitance in the default extraction style, ngspice()."""
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    tech = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    try:
        lines = tech.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read the kit's tech file {tech}: {error.strerror}")
    found, inside, variants = [], False, ["*"]
    for line in lines:
        words = line.split()
        if words[:1] == ["extract"]:
            inside = True
        elif inside and words[:1] == ["end"]:
            break
        elif inside and words[:1] == ["variants"]:
            variants = "".join(words[1:]).split(",")
        elif inside and words[:5] == RULE and ("()" in variants or "*" in variants):
            found.append(float(words[5]))
    if len(found) != 1:
        fail(f"{tech} has {len(found)} '{' '.join(RULE)}' rules for the style ngspice(), not one")
    return found[0]


def main():
    if len(sys.argv) != 3:
        fail("usage: true_netlist.py EXTRACTED.spice OUT.spice")
    source, target = sys.argv[1], sys.argv[2]
    try:
        lines = pathlib.Path(source).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {source}: {getattr(error, 'strerror', None) or error}")
    figure = overlap_af_per_um2()

    caps = {}
    removed = {}
    units = {}
    for index, line in enumerate(lines):
        words = line.split()
        where = f"{source}:{index + 1}"
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) != 4 or number(words[3]) is None:
                fail(f"{where}: cannot parse the capacitor '{line}'")
            caps.setdefault(frozenset(words[1:3]), []).append(index)
        elif kind == "x":
            model = next((n for n in range(len(words) - 1, 0, -1) if "=" not in words[n]), 0)
            params = dict(word.split("=", 1) for word in words[model + 1:] if "=" in word)
            if model < 2 or len(params) != len(words) - model - 1:
                fail(f"{where}: cannot parse the device '{line}'")
            if "cap_mim" not in words[model]:
                continue
            if words[model] != MIM:
                fail(f"{where}: no overlap figure here for {words[model]}")
            w, l = (number(params.get(key, "")) for key in ("w", "l"))
            if model != 3 or set(params) != {"w", "l"} or w is None or l is None:
                fail(f"{where}: cannot parse the MIM '{line}'")
            area = (w - INSET_UM) * (l - INSET_UM)
            pair = frozenset(words[1:3])
            removed[pair] = removed.get(pair, 0.0) + figure * area * 1e-18
            units[pair] = units.get(pair, 0) + 1
        elif kind not in "rlmdq" or len(words) < 4:
            fail(f"{where}: cannot parse '{line}'")

    if not any(line.lower().startswith(".subckt ") for line in lines):
        fail(f"{source} holds no .subckt")
    report = []
    for pair, amount in removed.items():
        names = " and ".join(sorted(pair))
        if len(caps.get(pair, [])) != 1:
            fail(f"{len(caps.get(pair, []))} C lines between {names}, where {units[pair]} MIM(s) need one")
        index = caps[pair][0]
        words = lines[index].split()
        left = number(words[3]) - amount
        if left < 0:
            fail(f"{source}:{index + 1}: {words[3]} F between {names} is less than the {amount:g} F overlap")
        lines[index] = " ".join(words[:3] + [f"{left:g}"])
        report.append(f"{words[1]} {words[2]}: {number(words[3]):g} F, {units[pair]} MIM(s) take {amount:g} F, "
                      f"{left:g} F left")

    command = " ".join(["python3", *sys.argv])
    header = (f"* generated by '{command}' from {source}: the metal4-to-metal3 overlap of {figure} aF/um2 "
              f"taken out under {sum(units.values())} MIM(s)")
    pathlib.Path(target).write_text("\n".join([header, *lines]) + "\n")
    print("\n".join(report))


if __name__ == "__main__":
    main()
