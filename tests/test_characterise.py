import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import characterise  # noqa: E402

RUN_LOG = """okatank compression
oc                  =  -3.113600e-08 from=  3.010000e-05 to=  3.020000e-05
i_core_ma = 6.5497
p1db_hi_dbm = -33.42
p1db_lo_dbm = -1.96e1
Note: Simulation executed from .control section
"""


def test_reads_printed_figures():
    found = characterise.figures(RUN_LOG, ["p1db_hi_dbm", "p1db_lo_dbm"])
    assert found == {"p1db_hi_dbm": -33.42, "p1db_lo_dbm": -19.6}


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        characterise.figures(RUN_LOG, ["p1db_hi_dbm", "expansion_lo_db"])


def test_empty_output_fails():
    with pytest.raises(ValueError):
        characterise.figures("", ["p1db_hi_dbm"])


@pytest.mark.parametrize("text", ["p1db_hi_dbm = abc\n", "p1db_hi_dbm = nan\n", "p1db_hi_dbm = inf\n",
                                  "p1db_hi_dbm = -33\np1db_hi_dbm = -34\n", "p1db_hi_dbm = -33.4 dBm\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        characterise.figures(text, ["p1db_hi_dbm"])


@pytest.mark.parametrize("values, expected", [
    ({"tt": -33.4, "ss_hot": -35.1}, ("ss_hot", -35.1)),
    ({"tt": -35.1, "ss_hot": -33.4}, ("tt", -35.1)),
    ({"ss_hot": -33.4, "tt": -35.1}, ("tt", -35.1)),
])
def test_lowest_is_worst(values, expected):
    assert characterise.worst(values, "min") == expected


@pytest.mark.parametrize("values, expected", [
    ({"tt": 2.4, "ff_hot": 3.9}, ("ff_hot", 3.9)),
    ({"tt": 3.9, "ff_hot": 2.4}, ("tt", 3.9)),
    ({"ff_hot": 2.4, "tt": 3.9}, ("tt", 3.9)),
])
def test_highest_is_worst(values, expected):
    assert characterise.worst(values, "max") == expected


@pytest.mark.parametrize("values, expected", [
    ({"tt": -0.8, "ff_cold": 0.3}, ("tt", -0.8)),
    ({"tt": 0.3, "ff_cold": -0.8}, ("ff_cold", -0.8)),
    ({"tt": 0.3, "ff_cold": 0.8}, ("ff_cold", 0.8)),
    ({"tt": 0.8, "ff_cold": -0.3}, ("tt", 0.8)),
])
def test_largest_change_is_worst_with_its_sign(values, expected):
    assert characterise.worst(values, "abs") == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        characterise.worst({}, "max")
    with pytest.raises(ValueError):
        characterise.worst({"tt": 1.0}, "mean")


def test_spread():
    mean, sigma, least, greatest = characterise.spread([36.5, 37.0, 37.5, 38.0])
    assert mean == pytest.approx(37.25, abs=1e-9)
    # sample deviation: sqrt(1.25 / 3)
    assert sigma == pytest.approx(0.645497, abs=1e-6)
    assert (least, greatest) == (36.5, 38.0)


def test_spread_of_one_fails():
    with pytest.raises(ValueError):
        characterise.spread([37.0])


def write_run(folder, corner, log, cells="\n".join(characterise.EXTRACTED)):
    place = folder / "spec" / "psrr" / corner
    place.mkdir(parents=True)
    if log is not None:
        (place / "run.log").write_text(log)
    (place / "cells.spice").write_text(f"* The cells of bench psrr\n{cells}\n.subckt okt_core\n")


def test_reads_a_run(tmp_path):
    write_run(tmp_path, "tt", "supply_gain_hi_db = 7.3\n")
    assert characterise.read_runs(tmp_path, "psrr", 1) == ["supply_gain_hi_db = 7.3\n"]


def test_reads_a_post_script_after_its_run(tmp_path):
    write_run(tmp_path, "tt", "static_max_v = 1.8\n")
    (tmp_path / "spec" / "psrr" / "tt" / "post.log").write_text("burst_limit_dbm = -14\n")
    text = characterise.read_runs(tmp_path, "psrr", 1)[0]
    assert characterise.figures(text, ["static_max_v", "burst_limit_dbm"]) == {"static_max_v": 1.8,
                                                                              "burst_limit_dbm": -14.0}


def test_missing_run_log_fails(tmp_path):
    write_run(tmp_path, "tt", None)
    with pytest.raises(ValueError):
        characterise.read_runs(tmp_path, "psrr", 1)


def test_sample_count_must_match(tmp_path):
    write_run(tmp_path, "tt_sample_1", "gain_hi_db = 37\n")
    write_run(tmp_path, "tt_sample_2", "gain_hi_db = 37\n")
    with pytest.raises(ValueError):
        characterise.read_runs(tmp_path, "psrr", 30)


def test_schematic_core_fails(tmp_path):
    write_run(tmp_path, "tt", "supply_gain_hi_db = 7.3\n", cells="* okt_core")
    with pytest.raises(ValueError):
        characterise.read_runs(tmp_path, "psrr", 1)


def test_schematic_filter_fails(tmp_path):
    write_run(tmp_path, "tt", "supply_gain_hi_db = 7.3\n",
              cells="* okt_core, extracted by Magic\n* okt_buf, extracted by Magic\n.subckt okt_sk")
    with pytest.raises(ValueError, match="okt_sk"):
        characterise.read_runs(tmp_path, "psrr", 1)


def test_crashed_run_fails(monkeypatch):
    def crashed(command, **options):
        return subprocess.CompletedProcess(command, 1, "psrr tt: ngspice: Timestep too small", "")

    monkeypatch.setattr(characterise.subprocess, "run", crashed)
    with pytest.raises(RuntimeError):
        characterise.simulate("psrr", "tt")
    assert isinstance(characterise.collect("psrr", "tt", ["supply_gain_hi_db"]), RuntimeError)


def results_with(bench_values):
    results = {}
    for bench in characterise.LONG_FIRST:
        names = [figure.name for figure in characterise.FIGURES if figure.bench == bench]
        results[bench] = {corner: {name: 1.0 for name in names} for corner in characterise.CORNERS}
    for (bench, corner, name), value in bench_values.items():
        results[bench][corner][name] = value
    return results


def test_document_names_worst_corner():
    results = results_with({("compression", "ss_hot", "p1db_hi_dbm"): -35.5,
                            ("compression", "tt", "p1db_hi_dbm"): -33.4})
    samples = [{"gain_hi_db": 37.0, "phase_hi_deg": -110.0}, {"gain_hi_db": 38.0, "phase_hi_deg": -109.0}]
    text, failures = characterise.document(results, samples)
    assert text.splitlines()[0].startswith("<!-- generated by make characterise")
    row = next(line for line in text.splitlines() if line.startswith("| Input 1 dB compression, high range"))
    assert "| -33.40 dBm | -35.50 dBm | ss_hot |" in row
    assert characterise.NETLIST in row
    assert failures == []


def test_document_records_a_failed_corner():
    results = results_with({})
    results["overload"]["ss_cold"] = RuntimeError("timestep too small")
    samples = [{"gain_hi_db": 37.0, "phase_hi_deg": -110.0}, {"gain_hi_db": 38.0, "phase_hi_deg": -109.0}]
    text, failures = characterise.document(results, samples)
    assert failures == ["overload at ss_cold: timestep too small"]
    assert "not known (ss_cold failed)" in text
    assert "## Failed runs" in text
