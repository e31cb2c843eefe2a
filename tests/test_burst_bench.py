import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from benchdeck import ROOT, figures, substitute

sys.path.insert(0, str(ROOT))
from tools import stress  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = ["i_core_ma", "quiet_stress_v", "quiet_rail_excess_v", "burst_stress_v", "burst_rail_excess_v"]


def run_burst(folder, supply_ohm=265, schematics=CASES / "burst_schematic"):
    """bench/burst.spice with tests/cases/burst_known.spice in place of the chain, then its post script."""
    stand_in = (CASES / "burst_known.spice").read_text() + f".param supply_ohm={supply_ohm}\n"
    deck = substitute((ROOT / "bench" / "burst.spice").read_text(), stand_in, 27.0)
    # the pads' diodes that the deck alters are not in the stand-in
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("alter @d.")) + "\n"
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        return done.returncode, output
    post = subprocess.run([sys.executable, str(ROOT / "tools" / "burst.py"), str(folder), str(schematics)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    return post.returncode, output + post.stdout + post.stderr


def test_known_stress(tmp_path):
    code, output = run_burst(tmp_path)
    assert code == 0, output[-3000:]
    values = figures(output, NAMES)
    # quiet: M4's gate and drain at vdd over its source at half of it
    assert values["quiet_stress_v"] == pytest.approx(0.9, abs=1e-3)
    # burst of 1 V emf behind 50 ohm into 50 ohm: tank 2 at vdd + 2 x 0.5 V against 0.9 V on M4's source
    assert values["burst_stress_v"] == pytest.approx(1.9, abs=0.005)
    assert "worst device xdut.xchain.xcore.xgain.xm4 (ds; drain xdut.xchain.t2i" in output
    # the range buffer's nfet, a pair across the rails: its drain 0.12 x 0.5 V over vdd
    assert values["quiet_rail_excess_v"] == pytest.approx(0.0, abs=1e-3)
    assert values["burst_rail_excess_v"] == pytest.approx(0.06, abs=0.001)
    assert "worst rail device xdut.xchain.xcore.xgain.xn2" in output


def test_dead_bias_voids_the_run(tmp_path):
    code, output = run_burst(tmp_path, supply_ohm=1e7)
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["burst_stress_v"])


def test_missing_node_fails(tmp_path):
    # a schematic whose M4 source net the run never saved
    schematics = tmp_path / "schematics"
    schematics.mkdir()
    text = (CASES / "burst_schematic" / "okt_core.spice").read_text().replace("vdd d3 vss", "vdd d4 vss")
    (schematics / "okt_core.spice").write_text(text)
    folder = tmp_path / "run"
    folder.mkdir()
    code, output = run_burst(folder, schematics=schematics)
    assert code != 0
    assert "lacks node xdut.xchain.xcore.xgain_d4" in output


def test_deck_saves_every_terminal_of_the_channel(tmp_path):
    # the channel's schematic as the run folder sees it, with the drawn cells taken as drawn
    for path in (ROOT / "ip").glob("*.spice"):
        shutil.copy(path, tmp_path / path.name)
    shutil.copy(ROOT / "bench" / "board.spice", tmp_path / "board.spice")
    deck = (ROOT / "bench" / "burst.spice").read_text()
    deck = deck.replace(".include ip/okatank.spice", ".include okatank.spice")
    deck = deck.replace(".include bench/board.spice", ".include board.spice")
    (tmp_path / "run.sp").write_text(deck)
    found, _ = stress.devices(tmp_path, ROOT / "ip", drawn=["okt_ref", "okt_leg", "okt_core", "okt_sk", "okt_buf"])
    # every node is saved, so every terminal that the reader names is in the raw file
    assert [line for line in deck.splitlines() if line.startswith(".save")] == [".save all"]
    assert len(stress.nodes(found)) > 50
    # M1 by its schematic name, its drain as the extraction names it
    m1 = [device for device in found if device.path == "xdut.xchain.xchan.xcore.xlna.xm1"]
    assert m1 and m1[0].drain == "xdut.xchain.xchan.xcore.xlna_x"
