"""Figures of bench/burst.spice: the largest voltage across a transistor's terminals during the burst.

Run by signoff after the deck (post): reads the netlist that the run simulated (run.sp and the files it
includes from the run folder), the schematics of its drawn cells (ip/) and burst.raw, which the deck
wrote, and prints figures as 'name = number'. The two groups are those of tools/stress.py.
"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import rawfile  # noqa: E402
from tools import stress  # noqa: E402


def main(folder, schematics="ip"):
    folder = pathlib.Path(folder)
    found, top = stress.devices(folder, pathlib.Path(schematics))
    settings = stress.parameters(top, ("t_burst", "t_length", "t_edge", "t_tail"))
    vectors = rawfile.read(folder / "burst.raw", ("time",))
    time = np.real(vectors["time"])
    start = settings["t_burst"]
    end = start + settings["t_length"] + settings["t_tail"]
    if time[-1] < end * (1 - 1e-6):
        raise stress.NetlistError(f"the run ends at {time[-1]:.4g} s, before the burst's window ends at {end:.4g} s")

    quiet = (time >= start - 1e-6) & (time < start)
    peak, where, excess, rail_where = stress.worst(found, vectors, quiet)
    print(f"quiet_stress_v = {peak:.4f}")
    print(f"quiet device {where}")
    print(f"quiet_rail_excess_v = {excess:.4f}")
    print(f"quiet rail device {rail_where}")

    window = (time >= start) & (time <= end)
    peak, where, excess, rail_where = stress.worst(found, vectors, window)
    print(f"burst_stress_v = {peak:.4f}")
    print(f"worst device {where}")
    print(f"burst_rail_excess_v = {excess:.4f}")
    print(f"worst rail device {rail_where}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"], *sys.argv[2:3])
    except (stress.NetlistError, rawfile.RawError, KeyError, ValueError, OSError) as error:
        sys.exit(f"error: burst: {error}")
