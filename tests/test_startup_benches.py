import math

import pytest

from benchdeck import figures, run

# the stand-ins' excess of 10% decays with 2 us, so it is inside 2% after 2 us x ln 5
KNOWN_READY_US = 2.0 * math.log(5)

# each bench with the time its supply reaches its final value, as the deck writes it
BENCHES = [
    ("startup", ".param settle_from={ramp}\n"),
    ("startup_dip", ".param settle_from={42u+hold}\n"),
]


@pytest.mark.parametrize("bench, params", BENCHES)
@pytest.mark.parametrize("case", ["settling_load", "rising_load"])
def test_ready_after_the_supply_settles(bench, params, case):
    code, output = run(bench, case, params=params)
    assert code == 0, output[-2000:]
    values = figures(output, ["ready_us", "i_core_ma"])
    assert values["ready_us"] == pytest.approx(KNOWN_READY_US, abs=0.1)
    assert values["i_core_ma"] == pytest.approx(6.8, rel=0.01)


def test_slow_ramp_is_measured_from_its_end():
    code, output = run("startup", "settling_load", params=".param settle_from={ramp}\n.param ramp=1m\n")
    assert code == 0, output[-2000:]
    values = figures(output, ["ready_us", "ramp_us"])
    assert values["ramp_us"] == pytest.approx(1000.0, rel=1e-6)
    assert values["ready_us"] == pytest.approx(KNOWN_READY_US, abs=0.1)


def test_deep_dip_is_measured_from_the_return():
    code, output = run("startup_dip", "settling_load", params=".param settle_from={42u+hold}\n.param hold=20u\n")
    assert code == 0, output[-2000:]
    assert figures(output, ["ready_us"])["ready_us"] == pytest.approx(KNOWN_READY_US, abs=0.1)


@pytest.mark.parametrize("bench", ["startup", "startup_dip"])
def test_dead_bias_voids_the_run(bench):
    code, output = run(bench, "dead_load")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["ready_us"])
    assert "bias not running" in output
