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


def write_raw(path, vectors, complex_data=False):
    names = list(vectors)
    points = list(zip(*vectors.values()))
    lines = ["Title: test", "Command: ngspice-45", "Plotname: test",
             f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        shown = [f"{value:.6e},0" if complex_data else f"{value:.6e}" for value in values]
        lines.append(f" {index}\t" + "\n\t".join(shown))
    path.write_text("\n".join(lines) + "\n")


def bench_folder(run, row, corner, sample=None):
    at = {key: value for key, value in row.get("at", {}).items() if not isinstance(value, list)}
    name = corner + "".join(f"_{key}_{value}" for key, value in at.items())
    if sample is not None:
        name += f"_sample_{sample}"
    folder = run / "spec" / row["figure"].split(".")[0] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* dbg_core\n")
    return folder


@pytest.fixture
def complete_run(run_folder, tmp_path, monkeypatch):
    # point DOC at tmp, so a run that gets through writes nothing into doc/
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / datasheet.LAYOUT_PICTURE).write_bytes(b"")
    monkeypatch.setattr(datasheet, "DOC", doc)

    config, limits = datasheet.load_config(ROOT)
    rows = {row["name"]: row for row in limits["spec"]}
    time = [0, 1e-5, 4e-5, 1.1e-4, 1.2e-4, 1.5e-4, 3e-4]
    vdd = [0, 1.2, 1.2, 1.2, 0.5, 1.2, 1.2]
    vref = [0, 0.02, 0.55, 0.55, 0.02, 0.55, 0.55]
    ready = [0, 0, 1.2, 1.2, 0, 1.2, 1.2]
    transient = {"time": time, "v(vref)": vref, "v(vdd)": vdd, "v(ready)": ready}
    for corner in datasheet.corner_list(limits):
        folder = bench_folder(run_folder, rows["tc_box"], corner)
        write_raw(folder / "tc_hot.raw", {"temp": [27, 125], "v(vref)": [0.55, 0.551]})
        write_raw(folder / "tc_cold.raw", {"temp": [-40, 27], "v(vref)": [0.551, 0.55]})
        folder = bench_folder(run_folder, rows["psrr"], corner)
        write_raw(folder / "psrr.raw", {"frequency": [1e3, 1e4], "v(vref)": [0.01, 0.02],
                                        "v(vdd)": [1, 1]}, complex_data=True)
        for name in ("startup_10us", "startup_1ms"):
            write_raw(bench_folder(run_folder, rows[name], corner) / "startup.raw", transient)
        write_raw(bench_folder(run_folder, rows["ready_valid_dip"], corner) / "dip.raw", transient)
    row = rows["vref_sigma"]
    for sample in range(row["samples"]):
        folder = bench_folder(run_folder, row, "typ", sample)
        (folder / "run.log").write_text(f"vref_mv = {550 + sample % 7 - 3}\n")
    return run_folder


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


def list_rows(table):
    rows = []
    for line in table.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_complete_run_has_ready(complete_run):
    assert datasheet.main(["--run", str(complete_run)]) == 0
    document = (datasheet.DOC / "datasheet.rst").read_text()
    assert ["READY", "output"] in [cells[:2] for cells in list_rows(document)]
    assert "Power-up and READY\n------------------" in document
    assert ".. figure:: datasheet_ready.png" in document
    assert "bench dip (dip.raw)" in document
    assert (datasheet.DOC / "datasheet_ready.png").read_bytes().startswith(b"\x89PNG")


def test_ready_table_from_the_run(run_folder):
    config, limits = datasheet.load_config(ROOT)
    run = datasheet.load_run(run_folder, config, limits)
    rows = {row["name"]: row for row in limits["spec"]}
    table = {cells[0].split("``")[1]: cells[1:]
             for cells in list_rows(datasheet.ready_table(run, rows, limits))[1:]}
    assert table["ready_10us"] == ["at most 50 us", "37.7", "43.4", "38.8"]
    assert table["peak_dip"] == ["at most 572 mV", "552", "555", "549"]
    assert table["ready_valid_1ms"][1:] == ["0"] * 3


def test_missing_dip_raw_fails(complete_run, capsys):
    (complete_run / "spec" / "dip" / "fast_hot" / "dip.raw").unlink()
    fails(complete_run, capsys, "dip/fast_hot/dip.raw: no such raw file")


def test_dip_raw_without_ready_fails(complete_run, capsys):
    path = complete_run / "spec" / "dip" / "typ" / "dip.raw"
    write_raw(path, {"time": [0, 1e-4], "v(vref)": [0, 0.55], "v(vdd)": [0, 1.2]})
    fails(complete_run, capsys, "dip/typ/dip.raw: no vector v(ready)")
