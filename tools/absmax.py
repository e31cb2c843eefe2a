"""Peak voltage across every 1.8 V transistor of a run, burst by burst and against the range pin.

Run by signoff after characterise/absmax.spice (post): reads the netlist that the run simulated (run.sp
and the files it includes from the run folder), the schematics of its drawn cells (ip/) and the raw files
that the deck wrote, and prints figures as 'name = number'. Each state is judged as tools/stress.py judges
it, as the burst bench is: the signal path's and the bias lines' pairs within 1.95 V, and the pairs that sit
across the rails by design within 0.05 V over the supply.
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
    devices, top = stress.devices(folder, pathlib.Path(schematics))
    bursts = rawfile.read(folder / "absmax_bursts.raw", ("time",))
    sweep = rawfile.read(folder / "absmax_range.raw", ("v(range)",))
    settings = stress.parameters(top, ("vdd", "t_first", "t_burst", "t_period", "t_edge", "p_first", "p_step", "bursts"))

    time = np.real(bursts["time"])
    quiet = (time > settings["t_first"] - 1e-6) & (time < settings["t_first"])
    static, where, rail, rail_where = stress.worst(devices, bursts, quiet)
    print(f"static_max_v = {static:.4f}")
    print(f"static device {where}")
    print(f"static_rail_excess_v = {rail:.4f}")
    print(f"static rail device {rail_where}")
    if not stress.within(static, rail):
        raise stress.NetlistError("with no signal a pair already passes its limit")

    limit = None
    first_over = None
    for k in range(int(settings["bursts"])):
        start = settings["t_first"] + k * settings["t_period"]
        window = (time >= start) & (time < start + settings["t_burst"] + 2 * settings["t_edge"] + 200e-9)
        peak, device, excess, rail_device = stress.worst(devices, bursts, window)
        level = settings["p_first"] + k * settings["p_step"]
        print(f"burst {level:+.1f} dBm: {peak:.3f} V at {device}; rail {excess:+.3f} V at {rail_device}")
        if stress.within(peak, excess) and first_over is None:
            limit = level
        elif first_over is None:
            first_over = (level, peak, device, excess, rail_device)
    if limit is None:
        raise stress.NetlistError(f"the first burst already passes {stress.RATING_V:.2f} V, "
                                  f"or the supply by {stress.RAIL_EXCESS_V:.2f} V")
    print(f"burst_limit_dbm = {limit:.1f}")
    if first_over is None:
        print("note: no burst passed the limits; the limit is the sweep's last level")
    else:
        print(f"first over: {first_over[0]:+.1f} dBm, {first_over[1]:.3f} V at {first_over[2]}; "
              f"rail {first_over[3]:+.3f} V at {first_over[4]}")

    pin = np.real(sweep["v(range)"])
    inside = [stress.within(*stress.worst(devices, sweep, np.arange(len(pin)) == index)[::2])
              for index in range(len(pin))]
    order = np.argsort(pin)
    pin, inside = pin[order], np.array(inside)[order]
    home = int(np.argmin(np.abs(pin - settings["vdd"])))
    if not inside[home]:
        raise stress.NetlistError("the range pin held at vdd already passes the limits")
    low, high = home, home
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(pin) - 1 and inside[high + 1]:
        high += 1
    print(f"range_low_v = {pin[low]:.3f}")
    print(f"range_high_v = {pin[high]:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"], *sys.argv[2:3])
    except (stress.NetlistError, rawfile.RawError, KeyError, ValueError, OSError) as error:
        sys.exit(f"absmax: {error}")
