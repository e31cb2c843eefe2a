#!/usr/bin/env python3
"""gm/ID, fT and ID/W tables of nfet_01v8 and pfet_01v8 from ngspice sweeps.

Writes build/gmid/<device>_<corner>.csv with one row a gate voltage and length.
"""

import argparse
import csv
import math
import os
import pathlib
import subprocess
import sys

LENGTHS_UM = (0.15, 0.3, 0.5, 1.0)
WIDTH_UM = 10.0
FINGERS = 2
VDS = 0.9
STEP = 0.01

DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}


def deck(device, corner, vdd):
    model = DEVICES[device]
    pmos = device.startswith("p")
    finger = WIDTH_UM / FINGERS
    area = finger * 0.29 * FINGERS
    perim = 2 * (finger + 0.29) * FINGERS
    lines = [f"gmid sweep of {device}", f".lib {lib_path()} {corner}"]
    for index, length in enumerate(LENGTHS_UM):
        # sources at vdd for the pfet so that bulk and source stay tied
        if pmos:
            lines.append(
                f"xm{index} d{index} g 1 1 {model} w={WIDTH_UM} l={length} nf={FINGERS} "
                f"ad={area} as={area} pd={perim} ps={perim}")
            lines.append(f"vd{index} 1 d{index} {VDS}")
        else:
            lines.append(
                f"xm{index} d{index} g 0 0 {model} w={WIDTH_UM} l={length} nf={FINGERS} "
                f"ad={area} as={area} pd={perim} ps={perim}")
            lines.append(f"vd{index} d{index} 0 {VDS}")
    if pmos:
        lines.append(f"vsup 1 0 {vdd}")
        lines.append(f"vg 1 g 0")
    else:
        lines.append("vg g 0 0")
    saves = []
    for index in range(len(LENGTHS_UM)):
        dev = f"@m.xm{index}.m{model}"
        saves += [f"{dev}[id]", f"{dev}[gm]", f"{dev}[cgg]", f"{dev}[gds]"]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"dc vg 0 {vdd} {STEP}",
        "wrdata gmid.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lib_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"gmid: no model library at {path}")
    return path


def parse(path, count):
    """wrdata writes the sweep value before every saved vector."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * 4 * count:
                raise ValueError(f"gmid: unexpected line in {path}: {line.strip()}")
            values = [float(f) for f in fields]
            rows.append((values[0], values[1::2]))
    if not rows:
        raise ValueError(f"gmid: no data in {path}")
    return rows


def table(rows, count):
    out = []
    for vgs, values in rows:
        for index in range(count):
            ident, gm, cgg, gds = (abs(v) for v in values[4 * index:4 * index + 4])
            if ident <= 0 or cgg <= 0:
                continue
            out.append({
                "l_um": LENGTHS_UM[index],
                "vgs": round(vgs, 4),
                "id_per_w_ua_um": ident / WIDTH_UM * 1e6,
                "gm_id": gm / ident,
                "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
            })
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        work = out / f"{device}_{args.corner}"
        work.mkdir(exist_ok=True)
        (work / "sweep.spice").write_text(deck(device, args.corner, args.vdd))
        run = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=work,
                             capture_output=True, text=True)
        if run.returncode != 0 or not (work / "gmid.txt").is_file():
            sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
            raise SystemExit(f"gmid: ngspice failed for {device}")
        rows = table(parse(work / "gmid.txt", len(LENGTHS_UM)), len(LENGTHS_UM))
        target = out / f"{device}_{args.corner}.csv"
        with open(target, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"{target}: {len(rows)} rows")


if __name__ == "__main__":
    main()
