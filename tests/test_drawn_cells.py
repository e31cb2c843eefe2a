import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE = "signoff/okatank.toml"

# configurations that simulate the channel from its schematic on purpose
SCHEMATIC = {
    "signoff/margins.toml": "the op bench reads device names, which an extracted netlist renames",
    "characterise/crossings_margins.toml": "includes signoff/margins.toml",
}


def load(path):
    """A configuration with its includes merged: library cells and [[cell]] entries."""
    data = tomllib.loads((ROOT / path).read_text())
    cells, library = {}, dict(data.get("library", {}))
    if "include" in data:
        included = load(data["include"])
        cells.update(included["cells"])
        library = {**included["library"], **library}
    for entry in data.get("cell", []):
        if entry["name"] in cells:
            raise ValueError(f"{path}: {entry['name']} given twice")
        cells[entry["name"]] = entry
    return {"cells": cells, "library": library}


def drawn(config):
    """Each listed cell that is simulated from a layout, with that layout."""
    listed = config["library"].get("cells", [])
    return {name: entry["layout"] for name, entry in config["cells"].items()
            if name in listed and "layout" in entry}


def channel_configurations():
    """Every configuration in signoff/ and characterise/ that lists the channel's filter and buffer."""
    found = []
    for path in sorted([*ROOT.glob("signoff/*.toml"), *ROOT.glob("characterise/*.toml")]):
        relative = path.relative_to(ROOT).as_posix()
        if relative.endswith(".limits.toml"):
            continue
        listed = load(relative)["library"].get("cells", [])
        if {"okt_sk", "okt_buf"} <= set(listed):
            found.append(relative)
    return found


def differences(config, reference):
    want, have = drawn(reference), drawn(config)
    return sorted(f"{name}: {have.get(name, 'schematic')} against {want.get(name, 'schematic')}"
                  for name in set(want) | set(have) if want.get(name) != have.get(name))


def test_reference_draws_the_channel():
    assert set(drawn(load(REFERENCE))) == {"okt_ref", "okt_leg", "okt_core", "okt_sk", "okt_buf"}


@pytest.mark.parametrize("path", [path for path in channel_configurations() if path not in SCHEMATIC])
def test_same_drawn_cells(path):
    assert differences(load(path), load(REFERENCE)) == []


def test_schematic_configurations_draw_nothing():
    for path in SCHEMATIC:
        assert drawn(load(path)) == {}


def test_buffer_left_schematic_is_found():
    reference = load(REFERENCE)
    config = {"cells": {name: entry for name, entry in reference["cells"].items() if name != "okt_buf"},
              "library": reference["library"]}
    assert differences(config, reference) == ["okt_buf: schematic against build/layout/okt_buf.mag"]


def test_other_layout_is_found():
    reference = load(REFERENCE)
    cells = dict(reference["cells"])
    cells["okt_sk"] = {**cells["okt_sk"], "layout": "build/old/okt_sk.mag"}
    assert differences({"cells": cells, "library": reference["library"]}, reference) == \
        ["okt_sk: build/old/okt_sk.mag against build/layout/okt_sk.mag"]


def test_missing_configuration_fails():
    with pytest.raises(FileNotFoundError):
        load("signoff/nothing.toml")
