"""Tests of durabandgap.measure on small ngspice decks with known answers."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# plain pytest does not put the project root on the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from durabandgap.measure import (  # noqa: E402
    MeasureError, loop_gain, temperature_coefficient)

SETTLE = ["--ramp", "1e-5", "--low", "0.528", "--high", "0.572",
          "--band", "0.01", "--tail", "50e-6"]


# helpers

def simulate(deck, folder, raw=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    command = [ngspice, "-b"] + (["-r", str(folder / raw)] if raw else []) + [str(CASES / deck)]

    # a home of its own keeps any user .spiceinit out of the run
    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def measure(*arguments):
    return subprocess.run([sys.executable, "-m", "durabandgap.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        values[match[1]] = float(match[2])
    return values


def assert_failed(result, stdout=""):
    assert result.returncode != 0
    assert result.stdout == stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "error" in lines[0], result.stderr


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    for deck in ("tc_up", "tc_down", "line", "psrr", "settle", "ready"):
        simulate(f"{deck}.cir", folder, f"{deck}.raw")
    simulate("loop.cir", folder)
    simulate("tc_split.cir", folder)
    return folder


# temperature coefficient

def box_tc(high, low, mean):
    return (high - low) / (mean * 165) * 1e6


# the 34 points give sum((T - 42)^2) = 81821
BOWL_MEAN = 0.55 + 2e-7 * 81821 / 34
HUMP_MEAN = 0.55 - 2e-7 * 81821 / 34

# the best line takes the odd part about 42.5 C, so a bowl's bow is 2e-7 (82.5^2 - 2.5^2)
BOWL_BOW = 2e-7 * (82.5**2 - 2.5**2)

SHAPES = {
    "bowl": (box_tc(0.55 + 2e-7 * 83**2, 0.55 + 2e-7 * 2**2, BOWL_MEAN),
             0.55 + 2e-7 * 2**2, 0.55 + 2e-7 * 83**2, 40, 125, BOWL_BOW),
    "hump": (box_tc(0.55 - 2e-7 * 2**2, 0.55 - 2e-7 * 83**2, HUMP_MEAN),
             0.55 - 2e-7 * 83**2, 0.55 - 2e-7 * 2**2, 125, 40, BOWL_BOW),
    "rise": (1e-4 / 0.55 * 1e6, 0.55 - 1e-4 * 82.5, 0.55 + 1e-4 * 82.5, -40, 125, 0),
    "fall": (1e-4 / 0.55 * 1e6, 0.55 - 1e-4 * 82.5, 0.55 + 1e-4 * 82.5, 125, -40, 0),
}


@pytest.mark.parametrize("deck", ["tc_up", "tc_down"])
@pytest.mark.parametrize("shape", sorted(SHAPES))
def test_tc_known_shapes(runs, deck, shape):
    tc, low, high, t_low, t_high, bow = SHAPES[shape]
    values = figures(measure("tc", runs / f"{deck}.raw", "--node", f"v({shape})"))
    assert list(values) == ["tc_ppm", "vref_min_mv", "vref_max_mv", "t_min_c", "t_max_c", "bow_mv"]
    assert values["bow_mv"] == pytest.approx(bow * 1e3, abs=1e-6)
    assert values["tc_ppm"] == pytest.approx(tc, rel=1e-5)
    assert values["vref_min_mv"] == pytest.approx(low * 1e3, abs=1e-3)
    assert values["vref_max_mv"] == pytest.approx(high * 1e3, abs=1e-3)
    assert values["t_min_c"] == t_low
    assert values["t_max_c"] == t_high


def test_tc_bowl_by_hand(runs):
    values = figures(measure("tc", runs / "tc_up.raw", "--node", "V(BOWL)", "--name", "tc_box"))
    assert values["tc_box"] == pytest.approx(1.377e-3 / (0.5504813 * 165) * 1e6, rel=1e-6)
    assert values["tc_box"] == pytest.approx(15.1603, abs=1e-4)


def test_tc_rising_and_falling_agree(runs):
    rise = figures(measure("tc", runs / "tc_up.raw", "--node", "v(rise)"))
    fall = figures(measure("tc", runs / "tc_up.raw", "--node", "v(fall)"))
    assert rise["tc_ppm"] == pytest.approx(fall["tc_ppm"], rel=1e-9)
    assert (rise["t_min_c"], rise["t_max_c"]) == (fall["t_max_c"], fall["t_min_c"])


def test_tc_from_python(runs):
    values = temperature_coefficient(runs / "tc_down.raw", "bowl")
    assert values["tc_ppm"] == pytest.approx(SHAPES["bowl"][0], rel=1e-9)
    with pytest.raises(MeasureError):
        temperature_coefficient(runs / "absent.raw", "v(bowl)")


def test_tc_two_sweeps_from_room_temperature(runs):
    temperature = np.concatenate([np.arange(25, 126, 5), np.arange(25, -41, -5)])
    bowl = 0.55 + 2e-7 * (temperature - 42) ** 2
    expected = box_tc(bowl.max(), bowl.min(), bowl.mean())
    values = figures(measure("tc", runs / "tc_split_hot.raw", runs / "tc_split_cold.raw",
                             "--node", "v(bowl)"))
    assert values["tc_ppm"] == pytest.approx(expected, rel=1e-5)
    assert (values["t_min_c"], values["t_max_c"]) == (40, 125)

    # the hot half alone misses the cold end
    hot = figures(measure("tc", runs / "tc_split_hot.raw", "--node", "v(bowl)"))
    assert hot["tc_ppm"] != pytest.approx(expected, rel=1e-2)


def test_tc_second_file_missing_fails(runs):
    assert_failed(measure("tc", runs / "tc_split_hot.raw", runs / "absent.raw", "--node", "v(bowl)"))


# supply sweep

def test_ptp_line(runs):
    values = figures(measure("ptp", runs / "line.raw", "--node", "v(vref)"))
    assert values == {"dvref_mv": pytest.approx(0.05 * 0.17**2 * 1e3, rel=1e-5)}
    values = figures(measure("ptp", runs / "line.raw", "--node", "v(vref)", "--name", "line_mv"))
    assert list(values) == ["line_mv"]


# supply rejection

def divider_rejection(frequency):
    r1, r2, c = 99e3, 1e3, 16e-9
    gain = r2 / (r1 + r2) / (1 + 2j * math.pi * frequency * c * r1 * r2 / (r1 + r2))
    return -20 * math.log10(abs(gain))


@pytest.mark.parametrize("frequency", [1e2, 1e4, 3.3e4, 1e7])
def test_psrr_divider(runs, frequency):
    values = figures(measure("psrr", runs / "psrr.raw", "--node", "v(vref)",
                             "--ref", "v(vdd)", "--freq", frequency))
    assert values["psrr_db"] == pytest.approx(divider_rejection(frequency), abs=0.01)


def test_psrr_off_the_flat_part(runs):
    values = figures(measure("psrr", runs / "psrr.raw", "--node", "v(vref)",
                             "--ref", "v(vdd)", "--freq", "1e4", "--name", "psrr_10k_db"))
    assert values["psrr_10k_db"] == pytest.approx(42.99, abs=0.01)


@pytest.mark.parametrize("frequency", ["50", "2e7"])
def test_psrr_outside_sweep_fails(runs, frequency):
    assert_failed(measure("psrr", runs / "psrr.raw", "--node", "v(vref)", "--ref", "v(vdd)",
                          "--freq", frequency))


# start-up settling

def test_settle_ringing(runs):
    values = figures(measure("settle", runs / "settle.raw", "--node", "v(vref)", *SETTLE))
    assert list(values) == ["settle_us", "vref_mv", "enter_us", "ramp_end_us", "vref_peak_mv"]

    # last exit: 0.56 at 19 us falling to 0.551 at 21 us through 0.551 * 1.01
    last_exit = 19 + 2 * (0.56 - 0.55651) / (0.56 - 0.551)
    assert values["settle_us"] == pytest.approx(last_exit, rel=1e-3)

    # first entry: the 0.6 V per 10 us ramp through 0.551 * 0.99
    assert values["enter_us"] == pytest.approx(10 * 0.54549 / 0.6, rel=1e-3)
    assert values["vref_mv"] == pytest.approx(551, abs=1e-3)
    assert values["ramp_end_us"] == pytest.approx(10)


def test_settle_never_outside(runs):
    values = figures(measure("settle", runs / "settle.raw", "--node", "v(flat)", *SETTLE))
    assert values == {"settle_us": 0, "vref_mv": pytest.approx(550),
                      "enter_us": 0, "ramp_end_us": 10, "vref_peak_mv": pytest.approx(550)}


def test_settle_final_value_is_time_weighted(runs):
    values = figures(measure("settle", runs / "settle.raw", "--node", "v(step)", *SETTLE))

    # 40 us at 550 mV, 1 us ramp to 556 mV, 9 us at 556 mV
    final = (0.55 * 40 + 0.553 * 1 + 0.556 * 9) / 50
    assert values["vref_mv"] == pytest.approx(final * 1e3, abs=3e-3)

    # the step stays in the band, so the ramp's entry is also the last exit
    assert values["settle_us"] == pytest.approx(10 * final * 0.99 / 0.55, rel=1e-3)
    assert values["enter_us"] == values["settle_us"]


def test_settle_wrong_final_value_fails(runs):
    result = measure("settle", runs / "settle.raw", "--node", "v(stuck)", *SETTLE)
    assert_failed(result, stdout="vref_mv = 600\n")
    assert "outside" in result.stderr and "no settling time" in result.stderr


def test_settle_excursion_in_tail_fails(runs):
    result = measure("settle", runs / "settle.raw", "--node", "v(glitch)", *SETTLE)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
    assert "not settled" in result.stderr


def test_settle_peak_of_the_overshoot(runs):
    values = figures(measure("settle", runs / "settle.raw", "--node", "v(vref)", *SETTLE))
    assert values["vref_peak_mv"] == pytest.approx(600, abs=1e-3)


@pytest.mark.parametrize("node", ["v(early)", "v(late)"])
def test_settle_peak_in_either_order(runs, node):
    values = figures(measure("settle", runs / "settle.raw", "--node", node, *SETTLE))
    assert values["vref_peak_mv"] == pytest.approx(590, abs=1e-3)
    assert values["vref_mv"] == pytest.approx(551, abs=1e-3)


def test_settle_peak_missing_raw_fails(tmp_path):
    result = measure("settle", tmp_path / "absent.raw", "--node", "v(vref)", *SETTLE)
    assert_failed(result)
    assert "no such raw file" in result.stderr


@pytest.mark.parametrize("content", [
    np.random.default_rng(11).bytes(4096),
    b"Title: cut\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Poi",
    b"",
], ids=["random", "cut_header", "empty"])
def test_settle_peak_garbled_raw_fails(tmp_path, content):
    path = tmp_path / "garbled.raw"
    path.write_bytes(content)
    assert_failed(measure("settle", path, "--node", "v(vref)", *SETTLE))


def test_settle_peak_truncated_raw_fails(runs, tmp_path):
    data = (runs / "settle.raw").read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[: len(data) * 2 // 3])
    assert_failed(measure("settle", path, "--node", "v(late)", *SETTLE))


READY = ["--node", "v(vref)", "--supply", "v(vdd)", "--band", "0.01", "--tail", "50e-6"]


def test_ready_after_vref(runs):
    values = figures(measure("ready", runs / "ready.raw", "--ready", "v(good)", *READY))
    assert values["ready_out_count"] == 0
    assert values["ready_end"] == 1
    assert values["ready_us"] == pytest.approx(130.05, abs=0.1)
    assert list(values) == ["ready_out_count", "ready_end", "ready_us"]


def test_ready_counts_from_the_origin(runs):
    values = figures(measure("ready", runs / "ready.raw", "--ready", "v(good)", *READY,
                             "--origin", "121e-6"))
    assert values["ready_us"] == pytest.approx(9.05, abs=0.1)


def test_ready_early_counted(runs):
    values = figures(measure("ready", runs / "ready.raw", "--ready", "v(early)", *READY))
    assert values["ready_out_count"] == 1


def test_ready_high_through_the_dip_counted(runs):
    values = figures(measure("ready", runs / "ready.raw", "--ready", "v(stays)", *READY))
    assert values["ready_out_count"] == 1
    assert values["ready_us"] == pytest.approx(30.05, abs=0.1)


def test_ready_below_the_floor_is_low(runs):
    values = figures(measure("ready", runs / "ready.raw", "--ready", "v(low)", *READY))
    assert values["ready_out_count"] == 0


def test_ready_never_fails(runs):
    result = measure("ready", runs / "ready.raw", "--ready", "v(never)", *READY)
    assert result.returncode != 0
    assert "ready_us" not in result.stdout and "ready_end = 0" in result.stdout
    assert "does not rise" in result.stderr


FINAL = ["--node", "v(vref)", "--supply", "v(vdd)", "--tail", "50e-6"]


def test_final_ready_high(runs):
    values = figures(measure("final", runs / "ready.raw", "--ready", "v(good)", *FINAL))
    assert values == {"vref_mv": pytest.approx(550, abs=1e-3), "ready_end": 1}


def test_final_ready_never_is_a_figure(runs):
    values = figures(measure("final", runs / "ready.raw", "--ready", "v(never)", *FINAL))
    assert values["ready_end"] == 0 and values["vref_mv"] == pytest.approx(550, abs=1e-3)


def test_final_tail_too_long_fails(runs):
    arguments = FINAL.copy()
    arguments[-1] = "300e-6"
    assert_failed(measure("final", runs / "ready.raw", "--ready", "v(good)", *arguments))


def test_settle_run_too_short_fails(runs):
    arguments = SETTLE.copy()
    arguments[1] = "160e-6"
    assert_failed(measure("settle", runs / "settle.raw", "--node", "v(vref)", *arguments))


# loop gain

def two_pole_loop(frequency):
    first = 1 / (2 * math.pi * 1e3 * 100e-9)
    second = 1 / (2 * math.pi * 1e3 * 150e-12)
    return 1000 * 3 / 4 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin():
    first = 1 / (2 * math.pi * 1e3 * 100e-9)
    second = 1 / (2 * math.pi * 1e3 * 150e-12)

    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - 750**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return margin, crossing


@pytest.mark.parametrize("node, probe", [("xa", "vprobea"), ("yb", "VPROBEB")])
def test_loop_two_pole(runs, node, probe):
    values = figures(measure("loop", runs / "loop_v.raw", runs / "loop_i.raw", "--node", node,
                             "--probe", probe, "--name", "pm_a_deg"))
    assert list(values) == ["pm_a_deg", "pm_a_deg_ugf_khz", "pm_a_deg_dc_db"]
    margin, crossing = two_pole_margin()
    assert values["pm_a_deg"] == pytest.approx(margin, abs=1)
    assert values["pm_a_deg"] == pytest.approx(49.57, abs=0.05)
    assert values["pm_a_deg_ugf_khz"] == pytest.approx(crossing / 1e3, rel=1e-3)
    dc_db = 20 * math.log10(abs(two_pole_loop(1.0)))
    assert values["pm_a_deg_dc_db"] == pytest.approx(dc_db, abs=0.1)


@pytest.mark.parametrize("node, probe", [("xa", "vprobea"), ("yb", "vprobeb")])
def test_loop_gain_matches_analytic(runs, node, probe):
    frequency, gain = loop_gain(runs / "loop_v.raw", runs / "loop_i.raw", node, probe)
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(1e9)
    np.testing.assert_allclose(gain, two_pole_loop(frequency), rtol=1e-6)


def test_loop_gain_at_a_frequency(runs):
    values = figures(measure("loop", runs / "loop_v.raw", runs / "loop_i.raw", "--node", "xa",
                             "--probe", "vprobea", "--name", "pm_a", "--at", "1e4"))
    assert values["pm_a_at_db"] == pytest.approx(20 * math.log10(abs(two_pole_loop(1e4))), abs=0.05)


def test_loop_without_crossing_fails(runs):
    assert_failed(measure("loop", runs / "loop_v.raw", runs / "loop_i.raw", "--node", "xc",
                          "--probe", "vprobec"))


def test_loop_missing_probe_fails(runs):
    assert_failed(measure("loop", runs / "loop_v.raw", runs / "loop_i.raw", "--node", "xa",
                          "--probe", "vprobez"))


# unreadable input

def test_missing_raw_fails(tmp_path):
    assert_failed(measure("tc", tmp_path / "absent.raw", "--node", "v(vref)"))


@pytest.mark.parametrize("content", [
    np.random.default_rng(7).bytes(4096),
    b"Title: cut\nDate: x\nPlotname: DC transfer characteristic\nFlags: real\n"
    b"No. Variables: 2\nNo. Poi",
    b"Title: none\nCommand: ngspice-45\nPlotname: DC transfer characteristic\nFlags: real\n"
    b"No. Variables: 2\nNo. Points: 0\nVariables:\n"
    b"\t0\ttemp-sweep\ttemp-sweep\n\t1\tv(vref)\tvoltage\nBinary:\n",
    b"",
], ids=["random", "cut_header", "no_points", "empty"])
def test_garbled_raw_fails(tmp_path, content):
    path = tmp_path / "garbled.raw"
    path.write_bytes(content)
    assert_failed(measure("tc", path, "--node", "v(vref)"))


def test_truncated_data_fails(runs, tmp_path):
    data = (runs / "tc_up.raw").read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[: len(data) * 3 // 4])
    assert_failed(measure("tc", path, "--node", "v(bowl)"))


@pytest.mark.parametrize("arguments", [
    ["tc", "tc_up.raw", "--node", "v(vbg)"],
    ["ptp", "line.raw", "--node", "v(vbg)"],
    ["psrr", "psrr.raw", "--node", "v(vref)", "--ref", "v(avdd)", "--freq", "1e4"],
    ["settle", "settle.raw", "--node", "v(vbg)", *SETTLE],
])
def test_missing_vector_fails(runs, arguments):
    arguments = arguments.copy()
    arguments[1] = runs / arguments[1]
    result = measure(*arguments)
    assert_failed(result)
    assert "no vector" in result.stderr
