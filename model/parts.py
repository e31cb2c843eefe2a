"""Board and transducer values, read from the subcircuits that the benches use."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
LOSS = re.compile(r"\{2\*3\.14159265\*([0-9.e+]+)\*(\w+)/([0-9.]+)\}")


def number(text):
    """A SPICE number such as 165n, 3.16p or 79.2e6."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, suffix = match.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


def subckt_params(path, name):
    """The default parameters on the .subckt line of name in path (continuation lines too)."""
    lines = pathlib.Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            text = line
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
            params = {}
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text):
                params[key.lower()] = number(value)
            if not params:
                raise ValueError(f"{path}: {name} has no parameters")
            return params
    raise ValueError(f"{path}: no subcircuit {name}")


def board(path=ROOT / "bench" / "board.spice"):
    """Board parts: lg, ls, l1, l2, cdc, and each inductor's series loss as r_lg, r_ls, r_l1, r_l2."""
    values = subckt_params(path, "okt_board")
    losses = LOSS.findall(pathlib.Path(path).read_text())
    for frequency, inductor, quality in losses:
        values["r_" + inductor] = 2 * 3.14159265 * float(frequency) * values[inductor] / float(quality)
    for inductor in ("lg", "ls", "l1", "l2"):
        if "r_" + inductor not in values:
            raise ValueError(f"{path}: no loss resistor for {inductor}")
    return values


def transducer(path=ROOT / "bench" / "transducer.spice"):
    """Butterworth-Van Dyke values: fs, c0, cm, rm, and lm from fs and cm."""
    values = subckt_params(path, "okt_bvd")
    values["lm"] = 1 / ((2 * 3.14159265 * values["fs"]) ** 2 * values["cm"])
    return values
