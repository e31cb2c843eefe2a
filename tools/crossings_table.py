#!/usr/bin/env python3
"""Writes doc/crossings.md from the values of `make crossings` (crossings, margins and crossings_margins)."""

import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
VALUES = [ROOT / "build" / "signoff" / name / "spec" / "values.csv" for name in ("crossings", "margins", "crossings_margins")]
CROSSINGS = {
    "ss_cold_rc_typical": "ss, 1.62 V, -40 C, typical R and C",
    "ff_hot_1v62": "ff, 1.62 V, 105 C, low R and C",
    "ss_hot_rc_low": "ss, 1.62 V, 105 C, low R and C",
    "ff_cold_rc_high": "ff, 1.98 V, -40 C, high R and C",
}
HEAD = """# Crossings

The five corners of the specification hold slow transistors with high passives and fast transistors with
low passives. The crossings below hold the other combinations that the specification's ranges allow. They
were run outside CI by `make crossings`: characterise/crossings.toml runs every bench of signoff/okatank.toml
at these corners on the netlists that okatank.toml names (the core, the filter and the buffer extracted from
their layouts, the pads as schematic), and signoff/margins.toml and characterise/crossings_margins.toml run the
operating-point bench and the filter's headroom on the schematic. margins.toml holds ss_cold_rc_typical and
ss_hot_rc_low among its own corners in CI, because rows missed there once (doc/design_review.rst, case X1).
Where a row appears in both, the extracted figure is shown. This file is written by tools/crossings_table.py
from those runs' values.

"""


def main():
    table = {}
    for path in VALUES:
        if not path.is_file():
            sys.exit(f"missing {path}: run make crossings first")
        with path.open() as handle:
            for record in csv.DictReader(handle):
                where = record["where"].split()
                if where[0] not in CROSSINGS:
                    continue
                case = " ".join(where[1:])
                table.setdefault((record["row"], case), {}).setdefault(where[0], (record["value"], record["unit"]))
    lines = [HEAD, "| row | " + " | ".join(CROSSINGS) + " |", "|---|" + "---|" * len(CROSSINGS)]
    for (row, case), values in table.items():
        name = f"{row} ({case})" if case else row
        cells = []
        for corner in CROSSINGS:
            value, unit = values.get(corner, ("", ""))
            cells.append(f"{float(value):.3g} {unit}" if value else "")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append("Corners: " + "; ".join(f"{name} is {text}" for name, text in CROSSINGS.items()) + ".")
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
