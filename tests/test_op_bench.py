import os
import pathlib

import pytest

from benchdeck import figures, run

COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "corners/tt.spice"]
SWITCHES = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"


def kit_models():
    """The kit's typical transistor models, as the sign-off's header includes them."""
    missing = [name for name in MODELS if not (COMBINED / name).is_file()]
    if missing:
        raise FileNotFoundError(f"kit model files missing under {COMBINED}: {', '.join(missing)}")
    return SWITCHES + "".join(f".include {COMBINED / name}\n" for name in MODELS)


def least_margin(drains):
    code, output = run("op", "op_devices", params=kit_models() + "".join(
        f".param {name}={value}\n" for name, value in drains.items()))
    assert code == 0, output[-2000:]
    device = [line.split()[3:7:3] for line in output.splitlines() if line.startswith("least margin at ")]
    assert len(device) == 1, output[-2000:]
    return figures(output, ["sat_margin_v"])["sat_margin_v"], tuple(device[0])


def test_every_device_saturated():
    margin, device = least_margin({})
    # identical devices tie; the first of them in the list is named
    assert device == ("xchan.xcore.xlna.xm1", "hi")
    # 1.2 V across each device, whose vdsat at 0.7 V overdrive is well under 1 V
    assert 0.3 < margin < 1.2


@pytest.mark.parametrize("first, last, expected", [
    (0.02, 0.3, ("xchan.xcore.xlna.xm1", "hi")),
    (0.3, 0.02, ("xchan.xsk.xmcs", "hi")),
])
def test_deeper_triode_is_picked_in_either_order(first, last, expected):
    # the first device of the list is an nfet and the last a pfet, both below their vdsat, one far deeper
    margin, device = least_margin({"vd_m1": first, "vd_skmcs": last})
    assert device == expected
    assert margin < -0.1


def test_triode_margin_tracks_vds():
    deep, _ = least_margin({"vd_m3": 0.02})
    shallow, _ = least_margin({"vd_m3": 0.12})
    # vdsat does not depend on vds here, so the margin moves with vds one for one
    assert shallow - deep == pytest.approx(0.1, abs=0.01)


def test_low_range_is_judged():
    # M4 saturated with the pin high, 20 mV across it with the pin low: the low range's operating point
    # must be read, and named
    margin, device = least_margin({"m4_lo": 0.02})
    assert device == ("xchan.xcore.xgain.xm4", "lo")
    assert margin < -0.1
    high_only, device = least_margin({"m4_lo": 1.25})
    assert device == ("xchan.xcore.xlna.xm1", "hi")
    assert high_only > 0.3


def test_dead_bias_voids_the_run():
    code, output = run("op", "dead_bias")
    assert code != 0
    with pytest.raises(ValueError):
        figures(output, ["sat_margin_v"])
