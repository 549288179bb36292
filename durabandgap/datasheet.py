"""Datasheet of durabandgap from a sign-off run: doc/datasheet.rst and its plots in doc/."""

import argparse
import csv
import hashlib
import io
import json
import logging
import math
import re
import itertools
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from durabandgap.measure import MeasureError, read  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "durabandgap/datasheet.py"
CONFIG = "signoff/durabandgap.toml"
DEFAULT_RUN = "build/signoff/durabandgap"
DOC = ROOT / "doc"
LAYOUT_PICTURE = "dbg_core_layout.png"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
COLOURS = ["tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange"]


class DatasheetError(Exception):
    pass


@dataclass
class Figure:
    corner: str
    qualifiers: dict
    value: float | None


@dataclass
class Run:
    folder: Path
    report: dict
    values: dict
    status: dict
    cells: dict
    commit: str | None
    commit_origin: str
    location: str
    inputs_changed: list = field(default_factory=list)
    inputs_total: int = 0

    @property
    def extracted(self):
        return [cell for cell, kind in self.cells.items() if kind == "extracted"]

    @property
    def schematic(self):
        return [cell for cell, kind in self.cells.items() if kind == "schematic"]


# project files

def load_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def load_config(root):
    config = load_toml(root / CONFIG)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    limits = {"corner": [], "spec": []}
    for include in includes:
        part = load_toml(root / include)
        limits["corner"] += part.get("corner", [])
        limits["spec"] += part.get("spec", [])
    if not limits["corner"] or not limits["spec"]:
        raise DatasheetError(f"{root / CONFIG}: its included limits hold no corners or no rows")

    # rows of the project's own follow the locked ones
    limits["spec"] += config.get("spec", [])
    return config, limits


def load_pending(root):
    path = root / "signoff" / "pending"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pending = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key] = reason.strip()
    return pending


# run folder

def parse_where(where, corners, path):
    head = where.partition(",")[0]
    tokens = head.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"{path}: '{where}' names no corner of the configuration")
    qualifiers = {}
    for token in tokens[1:]:
        key, equals, value = token.partition("=")
        if not equals or not key:
            raise DatasheetError(f"{path}: '{token}' in '{where}' is not KEY=VALUE")
        try:
            qualifiers[key] = float(value)
        except ValueError:
            qualifiers[key] = value
    return tokens[0], qualifiers


def read_values(path, rows, corners):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the run left no figures")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = {name: [] for name in rows}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
        name, where, value, unit, _ = fields
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: row '{name}' is not in the limits")
        if unit != rows[name].get("unit", unit):
            raise DatasheetError(
                f"{path}:{number}: unit '{unit}' of row {name}, the limits say "
                f"'{rows[name].get('unit')}'")
        corner, qualifiers = parse_where(where, corners, f"{path}:{number}")

        # an empty value is a run that printed no figure
        figure = None
        if value.strip():
            try:
                figure = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{value}' is not a number") from None
            if not math.isfinite(figure):
                raise DatasheetError(f"{path}:{number}: value '{value}' is not finite")
        values[name].append(Figure(corner, qualifiers, figure))
    return values


def read_table(path, rows):
    """Status words of each row from signoff's own table, keyed by row name."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: the header has no Row or no Status column")
    by_about = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(
                f"{path}: '{line}' has {len(cells)} cells, the header {len(header)}")
        by_about[cells[header.index("Row")]] = cells[header.index("Status")]

    status = {}
    for name, row in rows.items():
        about = row.get("about", name)
        if about not in by_about:
            raise DatasheetError(f"{path}: no line for row {name} ('{about}')")
        status[name] = by_about[about]
    return status


def read_report(folder, name):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(
            f"{path}: no such file; the datasheet is made from a whole "
            f"'signoff run {CONFIG}', which writes it")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    for key in ("name", "verdict", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    if report["name"] != name:
        raise DatasheetError(f"{path}: a report of {report['name']}, not of {name}")
    return report


def check_figures(report, values, folder):
    """Every figure in the report must be one of values.csv, so both come from one run."""
    for key, figure in report["figures"].items():
        name = key.removeprefix("spec.")
        known = [entry.value for entry in values.get(name, []) if entry.value is not None]
        if not any(math.isclose(figure, value, rel_tol=1e-4) for value in known):
            raise DatasheetError(
                f"{folder}: report.json gives {name} = {figure:g}, which spec/values.csv does "
                "not hold; the two files are not from one run")


def netlist_kinds(folder, cells):
    kinds = {}
    for cell in cells:
        drawn = folder / "netlists" / f"{cell}.spice"
        plain = folder / "netlists" / f"{cell}.schematic.spice"
        if drawn.is_file():
            first = drawn.read_text().splitlines()[:1]
            kinds[cell] = "extracted" if first and "extracted" in first[0] else "schematic"
        elif plain.is_file():
            kinds[cell] = "schematic"
        else:
            raise DatasheetError(f"{folder / 'netlists'}: no netlist of {cell}")
    return kinds


def git(folder, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(folder), *arguments],
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def provenance(folder, report):
    """Commit of the run, where it was taken from, the folder's place and the checkout."""
    top = git(folder, "rev-parse", "--show-toplevel")
    folder = Path(folder).resolve()
    location = str(folder.relative_to(top)) if top else str(folder)
    if report.get("commit"):
        return report["commit"], "from the report", location, top
    commit = git(folder, "rev-parse", "HEAD")
    if commit:
        origin = "from git when the datasheet was generated, because the report holds none"
    else:
        origin = "unknown, because the report holds none and the run folder is in no git checkout"
    return commit, origin, location, top


def changed_inputs(report, top):
    """Inputs whose hash in the report differs from the file in the checkout now."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = Path(top) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def load_run(folder, config, limits):
    folder = Path(folder)
    name = config.get("name", Path(CONFIG).stem)
    rows = {row["name"]: row for row in limits["spec"]}
    corners = [corner["name"] for corner in limits["corner"]]

    report = read_report(folder, name)
    values = read_values(folder / "spec" / "values.csv", rows, corners)
    status = read_table(folder / "spec" / "table.md", rows)
    check_figures(report, values, folder)
    cells = netlist_kinds(folder, config.get("library", {}).get("cells", []))

    commit, origin, location, top = provenance(folder, report)
    run = Run(folder, report, values, status, cells, commit, origin, location)
    if top:
        run.inputs_changed = changed_inputs(report, top)
        run.inputs_total = len(report.get("inputs", {}))
    return run


# formatting

def number(value, unit):
    if unit == "ratio":
        return f"{value * 100:.3g} %"
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if unit == "ratio":
        unit = "%"
        low = None if low is None else low * 100
        high = None if high is None else high * 100
    if low is not None and high is not None:
        text = f"{low:g} to {high:g} {unit}"
    elif high is not None:
        text = f"at most {high:g} {unit}"
    else:
        text = f"at least {low:g} {unit}"
    if row.get("statistic"):
        text += f" ({row['statistic']} of {row.get('samples')} samples)"
    return text.strip()


def qualifier_text(key, value):
    if key == "temp":
        return f"{value:g} C"
    if key == "vdd":
        return f"{value:g} V"
    if key == "tramp" and isinstance(value, float):
        return f"{value * 1e6:g} us ramp" if value < 1e-3 else f"{value * 1e3:g} ms ramp"
    return f"{key} {value}"


def corners_of(row, limits):
    if row.get("corners"):
        return row["corners"]
    if row.get("samples"):
        return [corner["name"] for corner in limits["corner"] if corner.get("process") == "tt"]
    return [corner["name"] for corner in limits["corner"]]


def is_model(row):
    return row["figure"].split(".")[0] == "model"


def corner_cell(row, corner, entries, limits):
    if corner not in corners_of(row, limits):
        return ""
    entries = [entry for entry in entries if entry.corner == corner]
    missing = "not in this run" if is_model(row) else "not run"

    # a row that lists several conditions has a figure for each
    swept = {key: value for key, value in row.get("at", {}).items() if isinstance(value, list)}
    parts = []
    for combination in itertools.product(*swept.values()):
        wanted = dict(zip(swept, combination))
        found = [entry for entry in entries if all(
            isinstance(entry.qualifiers.get(key), float)
            and math.isclose(entry.qualifiers[key], value) for key, value in wanted.items())]
        shown = [number(entry.value, row.get("unit")) for entry in found if entry.value is not None]
        label = ", ".join(qualifier_text(key, float(value)) for key, value in wanted.items())
        text = ", ".join(shown) if shown else missing
        parts.append(f"{text} ({label})" if label else text)
    return ", ".join(parts)


def status_cell(name, row, run, pending):
    words = run.status[name]
    match = re.match(r"(met|missed|not measured|not run)", words)
    text = match[1] if match else words
    if row.get("stretch"):
        text += " (stretch)"
    if f"{run.report['name']}:spec:{name}" in pending:
        text += ", pending"
    return text


def source_cell(row, run):
    if is_model(row):
        return "model"
    return "extracted" if run.extracted else "schematic"


def results_rows(run, limits, pending):
    corners = [corner["name"] for corner in limits["corner"]]
    table = []
    for row in limits["spec"]:
        name = row["name"]
        cells = [f"{row.get('about', name)} (``{name}``)", limit_text(row)]
        cells += [corner_cell(row, corner, run.values[name], limits) for corner in corners]
        cells += [status_cell(name, row, run, pending), source_cell(row, run)]
        table.append(cells)
    return table


def list_table(header, rows, title=None, widths=None):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return "\n".join(line.rstrip() for line in lines) + "\n"


def names(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


# plots

def png(figure, run, what):
    short = run.commit[:12] if run.commit else "unknown commit"
    figure.text(0.01, 0.985, f"generated by {GENERATOR}, {what}, {short}",
                fontsize=6, color="0.4", va="top")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100,
                   metadata={"Software": None, "Description": f"generated by {GENERATOR}"})
    plt.close(figure)
    return buffer.getvalue()


def new_figure():
    figure, axes = plt.subplots(figsize=(5, 3.5))
    figure.subplots_adjust(left=0.14, right=0.97, bottom=0.14, top=0.9)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def folder_corner(folder, corners):
    return next((corner for corner in corners
                 if folder.name == corner or folder.name.startswith(corner + "_")), None)


def run_folders(run, row, corner, samples=False):
    """Run folders of a row's bench at one corner, found by their names."""
    bench = row["figure"].split(".")[0]
    base = run.folder / "spec" / bench
    wanted = {key: value for key, value in row.get("at", {}).items() if not isinstance(value, list)}
    found = []
    for folder in sorted(base.iterdir()) if base.is_dir() else []:
        if not folder.is_dir() or folder_corner(folder, [corner]) is None:
            continue
        tokens = folder.name[len(corner) + 1:].split("_") if folder.name != corner else []
        if len(tokens) % 2 or not all(key.isalpha() for key in tokens[::2]):
            continue
        parameters = dict(zip(tokens[::2], tokens[1::2]))
        if ("sample" in parameters) != samples:
            continue
        parameters.pop("sample", None)
        try:
            same = set(parameters) == set(wanted) and all(
                math.isclose(float(parameters[key]), float(wanted[key])) for key in wanted)
        except ValueError:
            same = False
        if same:
            found.append(folder)

    shown = ", ".join(f"{key}={value}" for key, value in wanted.items()) or "no conditions"
    if not found:
        raise DatasheetError(f"{base}: no run folder for row {row['name']} at {corner} ({shown})")
    if len(found) > 1 and not samples:
        raise DatasheetError(f"{base}: {len(found)} run folders for row {row['name']} at {corner}")
    return found


def extracted_in(folders):
    """Cells that every one of these runs simulated as extracted, from each run's own deck."""
    common = None
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file, so what the run simulated is not known")
        cells = set()
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"\* (\S+), extracted", line)
            if match:
                cells.add(match[1])
        common = cells if common is None else common & cells
    return sorted(common or [])


def raw(path, *vectors, complex_data=False):
    try:
        return read(path, *vectors, complex_data=complex_data)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def figure_at(run, name, corner):
    entries = [entry for entry in run.values[name]
               if entry.corner == corner and entry.value is not None]
    return entries[0].value if len(entries) == 1 else None


def corner_list(limits):
    return [corner["name"] for corner in limits["corner"]]


def each_corner(run, row, limits, folders):
    for index, corner in enumerate(corner_list(limits)):
        (folder,) = run_folders(run, row, corner)
        folders.append(folder)
        yield COLOURS[index], corner, folder


def plot_tc(run, rows, limits):
    figure, axes = new_figure()
    folders = []
    for colour, corner, folder in each_corner(run, rows["tc_box"], limits, folders):
        hot, (vref_hot,) = raw(folder / "tc_hot.raw", "v(vref)")
        cold, (vref_cold,) = raw(folder / "tc_cold.raw", "v(vref)")
        temperature = np.concatenate([cold, hot])
        vref = np.concatenate([vref_cold, vref_hot]) * 1e3
        order = np.argsort(temperature)
        tc = figure_at(run, "tc_box", corner)
        label = corner if tc is None else f"{corner}, {tc:.3g} ppm/C"
        axes.plot(temperature[order], vref[order], color=colour, marker=".", label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.legend(fontsize=8)
    return png(figure, run, "bench tc"), folders


def plot_psrr(run, rows, limits):
    row = rows["psrr"]
    figure, axes = new_figure()
    folders = []
    for colour, corner, folder in each_corner(run, row, limits, folders):
        frequency, (vref, vdd) = raw(folder / "psrr.raw", "v(vref)", "v(vdd)", complex_data=True)
        with np.errstate(divide="ignore"):
            rejection = 20 * np.log10(np.abs(vdd / vref))
        if not np.all(np.isfinite(rejection)):
            raise DatasheetError(f"{folder / 'psrr.raw'}: v(vref) is zero at some frequency")
        axes.semilogx(frequency.real, rejection, color=colour, label=corner)
    if row.get("min") is not None:
        axes.axhline(row["min"], color="0.3", linestyle=":", linewidth=1,
                     label=f"limit {row['min']:g} dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=8)
    return png(figure, run, "bench psrr"), folders


def plot_startup(run, rows, limits, name, legend):
    figure, axes = new_figure()
    folders = []
    for colour, corner, folder in each_corner(run, rows[name], limits, folders):
        time, (vref, vdd) = raw(folder / "startup.raw", "v(vref)", "v(vdd)")
        settle = figure_at(run, name, corner)
        label = corner if settle is None else f"{corner}, settles at {settle:.0f} us"
        axes.plot(time * 1e6, vdd, color="0.55", linestyle="--", linewidth=0.8)
        axes.plot(time * 1e6, vref, color=colour, label=label)
    axes.plot([], [], color="0.55", linestyle="--", linewidth=0.8, label="VDD")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF, VDD (V)")
    axes.legend(fontsize=7, loc=legend)
    return png(figure, run, "bench startup"), folders


def plot_ready(run, rows, limits):
    figure, (ramp, dip) = plt.subplots(1, 2, figsize=(9, 3.5), sharey=True)
    figure.subplots_adjust(left=0.08, right=0.98, bottom=0.14, top=0.86, wspace=0.12)
    at = rows["ready_10us"]["at"]
    folders = []

    # the ramp panel reaches past the latest READY, so a late one is not cut off
    times = {corner: figure_at(run, "ready_10us", corner) for corner in corner_list(limits)}
    end = max([100] + [1.25 * time for time in times.values() if time is not None])

    panels = [(ramp, rows["ready_10us"], "startup.raw", (0, end),
               f"{at['tramp'] * 1e6:g} us ramp to {at['vdd']:g} V"),
              (dip, rows["ready_valid_dip"], "dip.raw", (100, 180),
               "dip to 0.5 V from 110 to 131 us")]
    for axes, row, name, span, title in panels:
        for colour, corner, folder in each_corner(run, row, limits, folders):
            time, (vref, vdd, ready) = raw(folder / name, "v(vref)", "v(vdd)", "v(ready)")
            label = corner if axes is ramp else None
            if label and times[corner] is not None:
                label += f", READY at {times[corner]:.1f} us"
            axes.plot(time * 1e6, vdd, color="0.6", linewidth=0.8)
            axes.plot(time * 1e6, vref, color=colour, label=label)
            axes.plot(time * 1e6, ready, color=colour, linestyle="--", linewidth=1)
        axes.set_xlim(*span)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("time (us)")
        axes.grid(True, color="0.85", linewidth=0.6)

    dip.plot([], [], color="0.3", label="VREF")
    dip.plot([], [], color="0.3", linestyle="--", linewidth=1, label="READY")
    dip.plot([], [], color="0.6", linewidth=0.8, label="VDD")
    ramp.set_ylabel("VREF, READY, VDD (V)")
    ramp.legend(fontsize=7, loc="lower right")
    dip.legend(fontsize=7, loc="lower right")
    return png(figure, run, "benches startup and dip"), folders


def mismatch_samples(run, row, limits):
    corners = corners_of(row, limits)
    if len(corners) != 1:
        raise DatasheetError(f"row {row['name']} has samples at {len(corners)} corners, expected one")
    corner = corners[0]
    folders = run_folders(run, row, corner, samples=True)
    figure_name = row["figure"].split(".")[1]
    samples = []
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: no such file")
        found = [match[2] for line in log.read_text(errors="replace").splitlines()
                 if (match := FIGURE_LINE.fullmatch(line.strip())) and match[1] == figure_name]
        if len(found) != 1:
            raise DatasheetError(f"{log}: {len(found)} lines '{figure_name} = ...', expected one")
        try:
            samples.append(float(found[0]))
        except ValueError:
            raise DatasheetError(f"{log}: {figure_name} = {found[0]} is not a number") from None
        if not math.isfinite(samples[-1]):
            raise DatasheetError(f"{log}: {figure_name} = {found[0]} is not finite")
    if row.get("samples") and len(samples) != row["samples"]:
        raise DatasheetError(
            f"{run.folder / 'spec'}: {len(samples)} sample runs of row {row['name']}, "
            f"the limits ask for {row['samples']}")
    return corner, np.array(samples), folders


def plot_mismatch(run, rows, limits):
    row = rows["vref_sigma"]
    corner, samples, folders = mismatch_samples(run, row, limits)
    figure, axes = new_figure()
    axes.hist(samples, bins=12, color=COLOURS[0], edgecolor="white")
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("samples")
    return png(figure, run, f"bench vref, {len(samples)} samples at {corner}"), folders, corner


# model

def model_figures(run, limits):
    """Figures that the model bench printed, by corner; empty when the run has no model bench."""
    benches = {row["figure"].split(".")[0] for row in limits["spec"] if is_model(row)}
    figures = {}
    for bench in sorted(benches):
        base = run.folder / "spec" / bench
        if not base.is_dir():
            continue
        for folder in sorted(base.iterdir()):
            corner = folder_corner(folder, corner_list(limits))
            if corner is None or not folder.is_dir():
                continue
            printed = {}
            for log in ("command.log", "run.log", "post.log"):
                if (folder / log).is_file():
                    for line in (folder / log).read_text(errors="replace").splitlines():
                        match = FIGURE_LINE.fullmatch(line.strip())
                        if not match:
                            continue
                        try:
                            printed[match[1]] = float(match[2])
                        except ValueError:
                            raise DatasheetError(f"{folder / log}: {match[1]} = {match[2]} "
                                                 "is not a number") from None
            if not printed:
                raise DatasheetError(f"{folder}: the model bench printed no figure")
            figures.setdefault(corner, {}).update(printed)
    return figures


# document

DESIGN = """\
durabandgap is a 550 mV voltage reference hard block for IHP SG13G2, made for
the supply monitors and on-die converters of a chip. Two current-mode bandgap
cores with npn13G2 junctions at 1:8 bias their junctions with currents of
different temperature order. Both cores' output currents therefore bow alike
with temperature but by different amounts. A cascoded PMOS mirror sources a
ratioed copy of core A's current into VREF and sinks a ratioed copy of core
B's from it, at the ratio in which the two bows cancel, and an rppd resistor
to VSS turns the difference into VREF. Each core's loop is held by a two-stage Miller
amplifier with an NMOS input pair, and each has its own start-up circuit. The
blocks and their sizes are described in *durabandgap design*.
"""


def corner_table(limits):
    rows = []
    for corner in limits["corner"]:
        rows.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g}",
                     f"{corner['temp']:g}", corner.get("res", "typ"), corner.get("cap", "typ"),
                     corner.get("hbt", "typ")])
    return list_table(["corner", "MOS", "supply (V)", "temperature (C)", "res", "cap", "hbt"],
                      rows, "Corners")


def run_paragraph(run, config_path):
    report = run.report
    lines = [
        f"Every figure below comes from one ``signoff run {config_path}`` "
        f"(signoff {report.get('version', 'of unknown version')}), whose run folder is "
        f"``{run.location}`` and whose verdict was {report['verdict']}."
    ]
    if report["verdict"] == "OPEN":
        lines.append("That verdict means that every row that failed stands on the open list.")
    if run.commit:
        lines.append(f"The commit is {run.commit}, taken {run.commit_origin}.")
    else:
        lines.append(f"The commit is {run.commit_origin}.")
    if run.inputs_total:
        if run.inputs_changed:
            lines.append(
                f"Of the {run.inputs_total} inputs whose hashes the report holds, "
                f"{len(run.inputs_changed)} differ from the files in that checkout now "
                f"({names(run.inputs_changed)}), so the run is older than the commit.")
        else:
            lines.append(
                f"All {run.inputs_total} inputs whose hashes the report holds match the files "
                "in that checkout.")
    if report.get("not_run"):
        lines.append(f"The run left out {names(map(str, report['not_run']))}.")
    if run.extracted:
        lines.append(
            f"{names(run.extracted)} was simulated as extracted by Magic from its layout, and "
            f"{names(run.schematic)} as schematics. Signoff's own table calls such figures "
            "'on the schematic' because not every block is drawn, so the column Source below "
            "says what was simulated.")
    else:
        lines.append(f"Every block ({names(run.schematic)}) was simulated as a schematic.")
    return " ".join(lines)


def caption(run, config_path, bench, where, folders):
    if not run.commit:
        commit = "at an unknown commit"
    elif run.commit_origin == "from the report":
        commit = f"at commit {run.commit[:12]} (from the report)"
    else:
        commit = f"at commit {run.commit[:12]} (from git at generation time)"
    extracted = extracted_in(folders)
    cells = "every block as a schematic"
    if extracted:
        cells = f"{names(extracted)} extracted from its layout"
    return (f"Generated by {GENERATOR} from bench {bench} of {config_path} {where}, in the "
            f"sign-off run ``signoff run {config_path}`` {commit}, with {cells}.")


def figure_block(image, text, width=500):
    return f".. figure:: {image}\n   :width: {width}px\n\n   {text}\n"


READY_ROWS = {
    "ready_10us": "READY high after a 10 us ramp, from the ramp's start",
    "peak_10us": "Highest VREF, 10 us ramp",
    "peak_1ms": "Highest VREF, 1 ms ramp",
    "peak_dip": "Highest VREF, supply dip",
    "ready_valid_10us": "Times READY is high with VREF outside 1 %, 10 us ramp",
    "ready_valid_1ms": "Times READY is high with VREF outside 1 %, 1 ms ramp",
    "ready_valid_dip": "Times READY is high with VREF outside 1 %, supply dip",
}

READY_TEXT = """\
READY is low, and VREF is held at VSS through a thick-oxide switch, until both
cores' loops hold, core B runs at its own current and the supply is above the
trip of dbg_ready: 0.98 V at typ, 1.05 V at slow_cold and 0.88 V at fast_hot
on a slow fall, and from -40 to 125 C at every corner and crossing 2.7 to 84 mV
above the supply at which VREF is within 1 % and at least 17.8 mV below 1.08 V,
5.4 sigma of its mismatch spread where it lies closest to 1.08 V (trip_fall,
trip_spread and supply_free design runs). A release timer of about 6 us then
lets VREF go, and READY rises about 7 us later, once VREF is within 1 % of its
final value. On a 1 ms ramp to 1.08 V READY rises about 23 mV of supply above
the trip at slow_cold, 993 us after the ramp's start (signoff run). A supply fall
of more than about 30 mV faster than about 50 mV/us takes READY low within
tens of nanoseconds, and a supply that sinks slowly takes it low at the trip.
Both put the hold on again. READY does not respond to a rising supply. A fast
supply rise reaches VREF with the supply rejection of the PSRR plot while READY
stays high, so VREF can leave its 1 % band with READY high.
Below about 0.7 V of supply the switch's gate no longer holds VREF at VSS, and
VREF may rise to a few hundred millivolts, still below 572 mV. The same
sequence follows when the supply returns.

A chip should gate its supply monitors, and every circuit regulated from VREF,
with READY. READY low means that VREF is not yet valid, not that the supply has
failed. No supply-good decision should be taken from a comparison against VREF
while READY is low, because such a comparison reads a held or settling VREF.
A fast supply drop of a few tens of millivolts also takes READY low, for at
least the two timers (about 13 us).
"""


def ready_table(run, rows, limits):
    corners = corner_list(limits)
    lines = []
    for name, about in READY_ROWS.items():
        row = rows[name]
        cells = [f"{about} (``{name}``)", limit_text(row)]
        for corner in corners:
            value = figure_at(run, name, corner)
            cells.append("not run" if value is None else number(value, row.get("unit")))
        lines.append(cells)
    return list_table(["figure", "limit"] + corners, lines, "READY timing",
                      [40, 16] + [10] * len(corners))


def model_section(limits, figures):
    if not figures:
        return ("The model figures are not in this run. The run holds no model bench, so the "
                "row ``model`` has no figure and no prediction of the model is shown.\n")
    corners = corner_list(limits)
    keys = sorted({key for printed in figures.values() for key in printed})
    rows = [[key] + [f"{figures[c][key]:.4g}" if key in figures.get(c, {}) else "not run"
                     for c in corners] for key in keys]
    missing = [c for c in corners if c not in figures]
    text = "The model bench printed these figures at each corner."
    if missing:
        text += f" It did not run at {names(missing)}."
    return text + "\n\n" + list_table(["figure"] + corners, rows, "Model figures")


def build(run, limits, pending, config_path=CONFIG):
    """The datasheet text and its plots as {file name: PNG bytes}."""
    rows = {row["name"]: row for row in limits["spec"]}
    corners = corner_list(limits)
    every = names(corners)
    typical = next(corner for corner in limits["corner"] if corner.get("process") == "tt")
    supplies = [corner["vdd"] for corner in limits["corner"]]
    temperatures = [corner["temp"] for corner in limits["corner"]]
    short, long = rows["startup_10us"]["at"], rows["startup_1ms"]["at"]

    # plots first, so a missing raw file stops the run before any file is written
    plots, captions = {}, {}
    plots["datasheet_tc.png"], folders = plot_tc(run, rows, limits)
    captions["datasheet_tc.png"] = caption(
        run, config_path, "tc", f"(tc_hot.raw and tc_cold.raw) at {every}, "
        f"{rows['tc_box']['at']['vdd']:g} V", folders) + \
        " The legend gives each corner's box-method TC from the same run."
    plots["datasheet_psrr.png"], folders = plot_psrr(run, rows, limits)
    captions["datasheet_psrr.png"] = caption(
        run, config_path, "psrr", f"(psrr.raw) at {every}, {rows['psrr']['at']['vdd']:g} V",
        folders) + " PSRR is 20 log10 of ``|v(vdd)/v(vref)|``, and the row psrr reads it at 10 kHz."
    ramps = [("datasheet_startup_short.png", "startup_10us", "lower right", f"{short['tramp'] * 1e6:g} us", short),
             ("datasheet_startup_long.png", "startup_1ms", "upper left", f"{long['tramp'] * 1e3:g} ms", long)]
    for image, name, legend, ramp, at in ramps:
        plots[image], folders = plot_startup(run, rows, limits, name, legend)
        captions[image] = caption(
            run, config_path, "startup", f"(startup.raw) at {every}, with a {ramp} ramp to {at['vdd']:g} V",
            folders) + " The legend gives each corner's settling time to within 1 % from the same run."
    plots["datasheet_ready.png"], folders = plot_ready(run, rows, limits)
    captions["datasheet_ready.png"] = caption(
        run, config_path, "startup", f"(startup.raw) at {every}, with a {short['tramp'] * 1e6:g} us "
        f"ramp to {short['vdd']:g} V, and from bench dip (dip.raw) at the same corners, each at "
        "its own supply", folders) + \
        " READY is dashed in its corner's colour and VDD is grey. The legend gives each " \
        "corner's READY time after the ramp from the same run."
    plots["datasheet_mismatch.png"], folders, corner = plot_mismatch(run, rows, limits)
    captions["datasheet_mismatch.png"] = caption(
        run, config_path, "vref", f"(the {len(folders)} fixed-seed samples of the row vref_sigma, "
        f"read from each sample's run.log) at {corner}", folders)
    sigma = figure_at(run, "vref_sigma", corner)
    if sigma is not None:
        captions["datasheet_mismatch.png"] += \
            f" The run gives sigma/mean = {number(sigma, 'ratio')}."

    if not (DOC / LAYOUT_PICTURE).is_file():
        raise DatasheetError(
            f"{DOC / LAYOUT_PICTURE}: no such file (doc/dbg_core_layout.py makes it)")
    model = model_figures(run, limits)

    text = [
        f".. Generated by {GENERATOR} from the sign-off run in {run.location}. "
        "Edit the generator, not this file.\n",
        "durabandgap datasheet\n=====================\n",
        DESIGN,
        "Ports\n-----\n",
        list_table(["port", "direction", "description"], [
            ["VDD", "supply", f"{min(supplies):g} to {max(supplies):g} V"],
            ["VSS", "ground", "ground and substrate"],
            ["VREF", "output", "550 mV, for a 2 pF load to VSS"],
            ["READY", "output", "high once VREF is within 1 % after power-up or a supply dip, "
             "VDD domain, drives a CMOS input"],
        ]),
        "Operating conditions\n--------------------\n",
        list_table(["condition", "range", "nominal"], [
            ["supply VDD", f"{min(supplies):g} to {max(supplies):g} V", f"{typical['vdd']:g} V"],
            ["temperature", f"{min(temperatures):g} to {max(temperatures):g} C",
             f"{typical['temp']:g} C"],
            ["load on VREF", "2 pF to VSS", ""],
        ]),
        f"The rows are judged at {len(corners)} corners of process, supply and temperature. A row "
        "may set its own supply or temperature at every corner, as its condition says.\n",
        corner_table(limits),
        "Results\n-------\n",
        run_paragraph(run, config_path) + "\n",
        list_table(["row", "limit"] + corners + ["status", "source"],
                   results_rows(run, limits, pending), "Figures of the sign-off run",
                   [30, 14] + [10] * len(corners) + [12, 8]),
        "Figures are in the unit of the limit. An empty cell is a corner that the row does not "
        "cover, and 'not run' is one where the run left no figure. The status is signoff's own. "
        "The source 'extracted' means that dbg_core was simulated from its layout and the other "
        "blocks as schematics, and 'model' that the figure comes from the Python model.\n",
    ]

    open_rows = [(name, pending[f"{run.report['name']}:spec:{name}"]) for name in rows
                 if f"{run.report['name']}:spec:{name}" in pending]
    if open_rows:
        text.append(
            "These rows stand on the open list (``signoff/pending``), with their reasons:\n")
        text.append("\n".join(f"- ``{name}``, {reason}" for name, reason in open_rows) + "\n")

    text += [
        "Model\n-----\n",
        model_section(limits, model),
        "Temperature\n-----------\n",
        figure_block("datasheet_tc.png", captions["datasheet_tc.png"]),
        "Supply rejection\n----------------\n",
        figure_block("datasheet_psrr.png", captions["datasheet_psrr.png"]),
        "Start-up\n--------\n",
        "The supply ramps from 0 V through the bench's 10 Ohm source resistance, and VREF carries "
        "2 pF. VDD (dashed) is taken behind the source resistance.\n",
        figure_block("datasheet_startup_short.png", captions["datasheet_startup_short.png"]),
        figure_block("datasheet_startup_long.png", captions["datasheet_startup_long.png"]),
        "Power-up and READY\n------------------\n",
        READY_TEXT,
        ready_table(run, rows, limits),
        "A count is the number of separate stretches in which READY was high while VREF was "
        "more than 1 % from its final value. The benches load READY with 50 fF and read it as high "
        "above half of VDD and above 0.1 V, as a CMOS input would.\n",
        figure_block("datasheet_ready.png", captions["datasheet_ready.png"], 700),
        "Mismatch\n--------\n",
        figure_block("datasheet_mismatch.png", captions["datasheet_mismatch.png"]),
        "Layout\n------\n",
        "The drawn core (dbg_core) is shown below. The picture is made from the GDS by "
        "doc/dbg_core_layout.py, not by this generator.\n",
        f".. image:: {LAYOUT_PICTURE}\n   :width: 500px\n",
    ]
    return "\n".join(text), plots


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m durabandgap.datasheet", description=__doc__)
    parser.add_argument("--run", default=DEFAULT_RUN,
                        help=f"run folder of 'signoff run {CONFIG}' (default {DEFAULT_RUN})")
    args = parser.parse_args(argv)
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)

    folder = Path(args.run)
    if not folder.is_absolute():
        folder = ROOT / folder
    try:
        config, limits = load_config(ROOT)
        pending = load_pending(ROOT)
        run = load_run(folder, config, limits)
        text, plots = build(run, limits, pending)
    except DatasheetError as error:
        print(f"durabandgap.datasheet: error: {error}", file=sys.stderr)
        return 1

    (DOC / "datasheet.rst").write_text(text)
    print(f"doc/datasheet.rst {len(text.encode())} bytes")
    for name, data in plots.items():
        (DOC / name).write_bytes(data)
        print(f"doc/{name} {len(data)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
