import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from model import rawfile

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def tank_raw(tmp_path_factory):
    work = tmp_path_factory.mktemp("raw")
    shutil.copyfile(ROOT / "tests" / "cases" / "model_rlc.spice", work / "deck.spice")
    subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, check=True, capture_output=True)
    return work / "rlc.raw"


def test_reads_complex_plot(tank_raw):
    vectors = rawfile.read(tank_raw, ("v(t)",))
    assert vectors["plotname"] == "AC Analysis"
    assert len(vectors["frequency"]) == 4001
    assert np.real(vectors["frequency"][0]) == pytest.approx(40e6)
    assert np.iscomplexobj(vectors["v(t)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match="missing"):
        rawfile.read(tmp_path / "none.raw")


def test_truncated_file_fails(tank_raw, tmp_path):
    data = tank_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-16])
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(cut)


def test_garbled_header_fails(tank_raw, tmp_path):
    data = tank_raw.read_bytes().replace(b"No. Points: 4001", b"No. Points: 4O01")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data)
    with pytest.raises(rawfile.RawError):
        rawfile.read(garbled)


def test_garbled_data_fails(tank_raw, tmp_path):
    data = bytearray(tank_raw.read_bytes())
    start = data.find(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8:start + 16] = np.array([np.nan]).tobytes()
    garbled = tmp_path / "nan.raw"
    garbled.write_bytes(bytes(data))
    with pytest.raises(rawfile.RawError, match="not finite"):
        rawfile.read(garbled)


def test_text_file_fails(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n 0 1.0\n")
    with pytest.raises(rawfile.RawError, match="Binary"):
        rawfile.read(text)


def test_missing_vector_fails(tank_raw):
    with pytest.raises(rawfile.RawError, match="lacks vector"):
        rawfile.read(tank_raw, ("v(t)", "v(out)"))
