import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "absmax.py"

# stage x1: xa from out to vss, xb from vdd to out, both gated by in; in is the net gate, out the net drain
NETLIST = """* absmax test netlist
.param vdd=1.8
.param t_first=10u t_burst=1u t_period=3u t_edge=25n p_first=-30 p_step=2 bursts=3
.subckt sky130_fd_pr__nfet_01v8 d g s b
r1 d s 1meg
.ends
.subckt stage in out vdd vss
xa out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb vdd in out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
x1 gate drain vdd 0 stage
"""
SWAPPED = NETLIST.replace("xa out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nxb vdd in out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                          "xb vdd in out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nxa out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15")


def write_raw(path, plot, columns):
    """An ngspice binary raw file of real vectors; the first column is the scale."""
    names = list(columns)
    header = ["Title: test", "Date: today", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(columns[names[0]])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body.tobytes())


def make_case(folder, drains, gates, netlist=NETLIST, window=(-0.15, 1.95), quiet_drain=1.0):
    """Before the bursts the drain net sits at quiet_drain and the gate net at 0.2 V; in burst k they step to
    drains[k] and gates[k]. In the range sweep the gate net is 1.0 V inside the window and 3.0 V outside."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(netlist)
    time = np.linspace(0, 19e-6, 19001)
    drain = np.full_like(time, quiet_drain)
    gate = np.full_like(time, 0.2)
    for k, (d, g) in enumerate(zip(drains, gates)):
        start = 10e-6 + k * 3e-6
        inside = (time >= start + 0.2e-6) & (time < start + 0.8e-6)
        drain[inside], gate[inside] = d, g
    write_raw(folder / "absmax_bursts.raw", "Transient Analysis",
              {"time": time, "v(gate)": gate, "v(drain)": drain, "v(vdd)": np.full_like(time, 1.8)})
    pin = np.linspace(-1, 2.98, 200)
    gate_sweep = np.where((pin >= window[0]) & (pin <= window[1]), 1.0, 3.0)
    write_raw(folder / "absmax_range.raw", "DC transfer characteristic",
              {"v(v-sweep)": pin, "v(range)": pin, "v(gate)": gate_sweep, "v(drain)": np.zeros_like(pin),
               "v(vdd)": np.full_like(pin, 1.8)})


def run(folder):
    # no schematic folder of drawn cells: the test netlists are simulated as they stand
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(folder / "no_schematics")],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def figure(output, name):
    lines = [line for line in output.splitlines() if line.startswith(name + " = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_limit_is_the_last_burst_within_the_rating(tmp_path):
    # the gate at 0.2 V puts 1.6 V from xb's gate to its drain at vdd throughout; xa's drain to source
    # then reads 1.2, 1.9 and 2.4 V at -30, -28 and -26 dBm
    make_case(tmp_path, [1.2, 1.9, 2.4], [0.2, 0.2, 0.2])
    code, output = run(tmp_path)
    assert code == 0, output
    assert figure(output, "static_max_v") == pytest.approx(1.6, abs=1e-6)
    assert figure(output, "burst_limit_dbm") == -28
    assert "first over: -26.0 dBm, 2.400 V at x1.xa (ds" in output


@pytest.mark.parametrize("netlist", [NETLIST, SWAPPED])
@pytest.mark.parametrize("drain, gate, expected", [
    # drain 2.4 V, gate 0.2 V: xa's drain to source 2.4 V against xb's gate to source 2.2 V
    (2.4, 0.2, "-30.0 dBm: 2.400 V at x1.xa (ds"),
    # drain -0.5 V, gate 0.2 V: xb's drain to source 2.3 V against its gate to drain 1.6 V
    (-0.5, 0.2, "-30.0 dBm: 2.300 V at x1.xb (ds"),
])
def test_worst_device_in_either_order(tmp_path, netlist, drain, gate, expected):
    make_case(tmp_path, [drain, 1.0, 1.0], [gate, 0.2, 0.2], netlist=netlist)
    code, output = run(tmp_path)
    assert code != 0
    assert f"burst {expected}" in output
    assert "the first burst already passes 1.95 V" in output


def test_range_window(tmp_path):
    make_case(tmp_path, [1.0, 1.0, 1.0], [0.2, 0.2, 0.2], window=(-0.3, 2.1))
    code, output = run(tmp_path)
    assert code == 0, output
    # 200 points from -1 to 2.98 V, 0.02 V apart
    assert figure(output, "range_low_v") == pytest.approx(-0.3, abs=0.021)
    assert figure(output, "range_high_v") == pytest.approx(2.1, abs=0.021)


def test_missing_raw_fails(tmp_path):
    make_case(tmp_path, [1.0, 1.0, 1.0], [0.2, 0.2, 0.2])
    (tmp_path / "absmax_range.raw").unlink()
    code, output = run(tmp_path)
    assert code != 0
    assert "missing" in output


def test_garbled_raw_fails(tmp_path):
    make_case(tmp_path, [1.0, 1.0, 1.0], [0.2, 0.2, 0.2])
    path = tmp_path / "absmax_bursts.raw"
    path.write_bytes(path.read_bytes()[:-100])
    code, output = run(tmp_path)
    assert code != 0
    assert "truncated or garbled" in output


def test_transistor_with_three_pins_fails(tmp_path):
    make_case(tmp_path, [1.0, 1.0, 1.0], [0.2, 0.2, 0.2], netlist=NETLIST.replace("xa out in vss vss", "xa out in vss"))
    code, output = run(tmp_path)
    assert code != 0
    assert "3 pins" in output


def test_missing_parameter_fails(tmp_path):
    make_case(tmp_path, [1.0, 1.0, 1.0], [0.2, 0.2, 0.2], netlist=NETLIST.replace(" bursts=3", ""))
    code, output = run(tmp_path)
    assert code != 0
    assert "no .param bursts" in output


def test_no_signal_over_the_rating_fails(tmp_path):
    # with no signal xa's drain sits at 2.0 V, over the kit's 1.95 V: a signal-path pair is never let off
    make_case(tmp_path, [2.0, 2.0, 2.0], [0.2, 0.2, 0.2], quiet_drain=2.0)
    code, output = run(tmp_path)
    assert code != 0
    assert figure(output, "static_max_v") == pytest.approx(2.0)
    assert "with no signal a pair already passes its limit" in output


# the same stage as the range buffer's last inverter of okt_gain, whose pairs sit across the rails
RAIL = NETLIST.replace(".subckt stage in out vdd vss", ".subckt okt_gain in out vdd vss") \
    .replace("xa out in vss vss", "xn2 out in vss vss").replace("xb vdd in out vss", "xm4 vdd in out vss") \
    .replace("x1 gate drain vdd 0 stage", "x1 gate drain vdd 0 okt_gain")


@pytest.mark.parametrize("drain, limit, over", [
    # xn2's drain at 1.84 V with vdd at 1.8 V: 0.04 V over the supply is within 0.05 V, 1.86 V is not
    # (xm4, a signal-path pair from the gate net to that net, reads 1.66 V meanwhile)
    ((1.84, 1.86, 1.0), -30, "first over: -28.0 dBm, 1.660 V at x1.xm4 (gs; drain vdd, gate gate, source drain); "
                             "rail +0.060 V at x1.xn2 (ds"),
    # xn2's drain at -0.1 V: xm4, a signal-path pair from vdd to that net, reads 1.9 V, within 1.95 V, and at
    # -0.2 V reads 2.0 V, over it
    ((-0.1, -0.2, 1.0), -30, "first over: -28.0 dBm, 2.000 V at x1.xm4 (ds"),
])
def test_rail_pairs_are_judged_over_the_supply(tmp_path, drain, limit, over):
    make_case(tmp_path, list(drain), [0.2, 0.2, 0.2], netlist=RAIL)
    code, output = run(tmp_path)
    assert code == 0, output
    # xn2 is an inverter of the range buffer: its pairs are judged as their excess over vdd
    assert figure(output, "static_rail_excess_v") == pytest.approx(-0.8, abs=1e-6)
    assert figure(output, "burst_limit_dbm") == limit
    assert over in output
