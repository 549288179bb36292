"""Tests of durabandgap.datasheet on a small run folder in tests/cases/datasheet."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet" / "run"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from durabandgap import datasheet  # noqa: E402


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def written():
    return {path.name: path.read_bytes() for path in datasheet.DOC.glob("datasheet*")}


def fails(folder, capsys, message):
    before = written()
    assert datasheet.main(["--run", str(folder)]) == 1
    error = capsys.readouterr().err
    assert message in error, error
    assert written() == before


def test_missing_report_fails(run_folder, capsys):
    (run_folder / "report.json").unlink()
    fails(run_folder, capsys, "report.json: no such file")


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row;where;value;unit;netlist", "header"),
    ("psrr,typ vdd=1.08,41.8434,", "psrr,typ vdd=1.08,41.8.434,", "is not a number"),
    ("idd,typ temp=27 vdd=1.2,47.7404,uA,schematic", "idd,typ temp=27 vdd", "2 fields"),
])
def test_garbled_values_fail(run_folder, capsys, old, new, message):
    path = run_folder / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    fails(run_folder, capsys, message)


def test_missing_raw_file_fails(run_folder, capsys):
    folder = run_folder / "spec" / "tc" / "typ_vdd_1.2"
    folder.mkdir(parents=True)
    fails(run_folder, capsys, "tc_hot.raw: no such raw file")


def test_missing_corner_shown_as_not_run(run_folder):
    config, limits = datasheet.load_config(ROOT)
    run = datasheet.load_run(run_folder, config, limits)
    table = {cells[0].split("``")[1]: cells for cells in datasheet.results_rows(run, limits, {})}
    assert datasheet.corner_list(limits) == ["typ", "slow_cold", "fast_hot"]

    assert table["psrr"][2:] == ["41.84", "46.44", "not run", "met", "extracted"]
    assert table["line"][4] == "483 (-40 C), 0.0784 (125 C)"
    assert table["idd"][2:5] == ["47.74", "", ""]
    assert table["vref_sigma"][2:5] == ["2.21 %", "", ""]
    assert table["model"][2:] == ["not in this run"] * 3 + ["not measured", "model"]

    # rows of the project's own that this older run did not hold
    assert table["vref_bow"][1:5] == ["at most 0.2 mV", "not run", "", ""]
    assert table["tc_box_cancelled"][2:5] == ["not run", "", ""]
