"""Tests of durabandgap.model's fits and solver on inputs with known answers."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from durabandgap import model  # noqa: E402
from durabandgap.measure import MeasureError  # noqa: E402

TEMPERATURE = np.arange(-40, 126, 5.0) + model.KELVIN
CHOSEN = {"eg": 1.12, "vbe0": 0.58, "eta": 3.1, "nf": 1.01, "tnf": 1.2e-4}


def architecture_vbe(temperature, eg, vbe0, eta, x):
    """Vbe(T) = EG - (EG - Vbe0) T/T0 - (eta - x) VT ln(T/T0), with NF = 1 and no TNF."""
    vt = model.thermal_voltage(temperature)
    return eg - (eg - vbe0) * temperature / model.T0 - (eta - x) * vt * np.log(temperature / model.T0)


def simulate(deck, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    raw = folder / (Path(deck).stem + ".raw")
    environment = dict(os.environ, HOME=str(folder))
    result = subprocess.run([ngspice, "-b", "-r", str(raw), str(CASES / deck)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return raw


# junction

@pytest.mark.parametrize("x", [0.0, 1.0, 2.0])
def test_vbe_fit_recovers_eg_and_eta_at_a_bias_of_order_x(x):
    base = np.array([5e-9, 40e-9, 300e-9])[:, None]
    currents = base * (TEMPERATURE / model.T0) ** x
    p = dict(CHOSEN, nf=1.0, tnf=0.0)
    voltages = model.junction_voltage(currents, TEMPERATURE, p)

    # the model's form is the architecture's for I = I0 (T/T0)^x
    expected = architecture_vbe(TEMPERATURE, p["eg"], model.junction_voltage(base[1, 0], model.T0, p), p["eta"], x)
    assert np.allclose(voltages[1], expected, atol=1e-9)

    fit = model.fit_junction(TEMPERATURE, currents, voltages, np.zeros_like(voltages))
    assert fit["eg"] == pytest.approx(1.12, abs=1e-4)
    assert fit["eta"] == pytest.approx(3.1, abs=1e-3)
    assert fit["residual_uv"] < 1


def test_vbe_fit_recovers_nf_and_tnf_after_the_leak():
    currents = np.array([2e-9, 16e-9, 128e-9, 512e-9])[:, None]
    leak = 1e-12 * np.exp((TEMPERATURE - model.T0) / 12)
    voltages = model.junction_voltage(currents - leak, TEMPERATURE, CHOSEN)
    fit = model.fit_junction(TEMPERATURE, currents, voltages, np.broadcast_to(leak, voltages.shape))
    for name, value in CHOSEN.items():
        assert fit[name] == pytest.approx(value, rel=1e-4), name


def test_vbe_fit_with_the_bias_order_swapped_misses_eta_by_twice_x():
    # a PTAT bias entered as 1/T must not still give the kit's eta
    base = np.array([5e-9, 40e-9, 300e-9])[:, None]
    p = dict(CHOSEN, nf=1.0, tnf=0.0)
    voltages = model.junction_voltage(base * (TEMPERATURE / model.T0) ** 1.0, TEMPERATURE, p)
    swapped = model.fit_junction(TEMPERATURE, base * (TEMPERATURE / model.T0) ** -1.0, voltages, np.zeros_like(voltages))
    assert swapped["eta"] == pytest.approx(3.1 - 2.0, abs=1e-3)


def test_junction_current_inverts_junction_voltage():
    current = np.array([3e-9, 70e-9, 400e-9])
    voltage = model.junction_voltage(current, 350.0, CHOSEN)
    assert np.allclose(model.junction_current(voltage, 350.0, CHOSEN), current, rtol=1e-12)


def test_leak_fit_recovers_activation_and_refuses_a_swapped_sign():
    truth = {"floor": 5e-13, "leak0": 2e-13, "leak_ea": 1.1}
    current = model.leak(TEMPERATURE, truth)
    fit = model.fit_leak(TEMPERATURE, current, "leak")
    assert fit["leak_ea"] == pytest.approx(1.1, abs=1e-6)
    assert fit["leak0"] == pytest.approx(2e-13, rel=1e-6)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_leak(TEMPERATURE, -current, "leak")


# resistor

def test_resistor_tc_recovered_from_a_raw_file(tmp_path):
    parts = model.read_resistors(simulate("model_resistor.cir", tmp_path))
    assert parts["unit"]["r"] == pytest.approx(51500, rel=1e-6)
    assert parts["unit"]["tc1"] == pytest.approx(170e-6, rel=1e-4)
    assert parts["unit"]["tc2"] == pytest.approx(0.4e-6, rel=1e-3)
    assert parts["r0a"]["r"] == pytest.approx(43200, rel=1e-6)
    assert parts["tail"]["tc1"] == pytest.approx(-120e-6, rel=1e-4)


def test_resistor_fit_catches_a_sign_flip_of_tc1():
    delta = TEMPERATURE - model.TNOM
    values = 51500 * (1 - 170e-6 * delta + 0.4e-6 * delta ** 2)
    assert model.fit_resistor(TEMPERATURE, values, "unit")["tc1"] == pytest.approx(-170e-6, rel=1e-4)


def test_missing_raw_file_fails_clearly(tmp_path):
    with pytest.raises(MeasureError, match="resistor.raw"):
        model.read_resistors(tmp_path / "resistor.raw")


def test_garbled_raw_file_fails_clearly(tmp_path):
    raw = tmp_path / "resistor.raw"
    raw.write_bytes(b"Title: garbled\nPlotname: DC\n\x00\x13\x99 not a raw file")
    with pytest.raises(MeasureError, match="resistor.raw"):
        model.read_resistors(raw)


def test_netlist_without_r0_fails_clearly(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dbg_core VDD VSS A2\nXR1 A2 VSS VSS rppd w=1u l=200u\n.ends\n")
    with pytest.raises(MeasureError, match="0 rppd chains between a2 and qa2"):
        model.resistor_lengths(netlist)


def test_netlist_lengths_read_in_either_unit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dbg_core VDD VSS A2 B2 VREF\nX76 A2 qa2 VSS rppd l=0.1677m w=1u\n"
                       "XR0B B2 qb2 VSS rppd w=1u l=178.6u m=1\n"
                       "XROUT VREF rout_tail VSS rppd w=1u l=1000u\nXROUT_TAIL rout_tail VSS VSS rppd w=1u l=21u\n"
                       ".ends dbg_core\n")
    assert model.resistor_lengths(netlist) == pytest.approx({"r0a": 167.7, "r0b": 178.6, "tail": 21})


def test_netlist_segments_add_up(tmp_path):
    # an extraction: R0B in two segments, a dummy on VSS, ladders hanging off the same nets
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dbg_core VDD VSS A2 B2 VREF\n"
                       "X1 a2 qa2 VSS rppd l=166.3u w=1u\nX2 a2 r1 VSS rppd l=200u w=1u\nX3 r1 VSS VSS rppd l=200u w=1u\n"
                       "X4 b2 a_1# VSS rppd l=88.8u w=1u\nX5 a_1# qb2 VSS rppd l=88.8u w=1u\n"
                       "X6 b2 r2 VSS rppd l=200u w=1u\nX7 r2 VSS VSS rppd l=200u w=1u\n"
                       "X8 VREF a_2# VSS rppd l=0.2m w=1u\nX9 a_2# a_3# VSS rppd l=0.8m w=1u\n"
                       "X11 a_3# VSS VSS rppd l=21u w=1u\n"
                       "X10 VSS VSS VSS rppd l=21u w=1u\n.ends\n")
    assert model.resistor_lengths(netlist) == pytest.approx({"r0a": 166.3, "r0b": 177.6, "tail": 21})


def test_netlist_with_a_short_r_out_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dbg_core VDD VSS A2 B2 VREF\n"
                       "X1 a2 qa2 VSS rppd l=166.3u w=1u\nX3 b2 qb2 VSS rppd l=177.6u w=1u\n"
                       "X4 VREF VSS VSS rppd l=221u w=1u\n.ends\n")
    with pytest.raises(MeasureError, match="R_out from vref to vss is 221 um"):
        model.resistor_lengths(netlist)


def test_netlist_with_two_r0_paths_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dbg_core VDD VSS A2 B2 VREF\n"
                       "X1 a2 qa2 VSS rppd l=166.3u w=1u\nX2 a2 qa2 VSS rppd l=166.3u w=1u\n"
                       "X3 b2 qb2 VSS rppd l=177.6u w=1u\nX4 VREF VSS VSS rppd l=1021u w=1u\n.ends\n")
    with pytest.raises(MeasureError, match="2 rppd chains between a2 and qa2"):
        model.resistor_lengths(netlist)


# the core

def plain_part():
    """An ideal kit: junctions as in the VBIC card, rppd at 260 ohm/sq, no leak, ideal mirror."""
    unit = {"r": 51500.0, "tc1": 170e-6, "tc2": 0.4e-6}
    no_leak = {"floor": 0.0, "leak0": 0.0, "leak_ea": 1.0}
    return {"junction": {"eg": 1.056, "vbe0": 0.55, "eta": 2.3, "nf": 1.018, "tnf": 0.0},
            "leak": no_leak, "dummy": no_leak, "unit": unit,
            "r0a": dict(unit, r=51500 * 167.7 / 200), "r0b": dict(unit, r=51500 * 178.6 / 200),
            "tail": dict(unit, r=51500 * 30 / 200), "lengths": {"r0a": 167.7, "r0b": 178.6},
            "mirror": dict(model.IDEAL_MIRROR)}


def test_core_loop_holds_delta_vbe_across_r0():
    part = plain_part()
    point = model.predict(320.0, part)["a"]
    r0 = model.resistance(320.0, part["r0a"])
    delta_vbe = point["v1"] - point["vq2"]
    # Q1 and each Q2 instance see one current ratio of 8, so delta Vbe is NF VT ln 8
    assert delta_vbe == pytest.approx(1.018 * model.thermal_voltage(320.0) * np.log(8), rel=1e-3)
    assert point["current"] == pytest.approx(point["v2"] / (7 * model.resistance(320.0, part["unit"])) + delta_vbe / r0, rel=1e-9)


def test_offset_at_amplifier_a_moves_vref_down():
    part = plain_part()
    nominal = model.predict(300.0, part)["vref"]
    part["mirror"]["offset_a"] = [100e-6]
    shifted = model.predict(300.0, part)["vref"]
    # V2 above V1 puts more than delta Vbe across R0A, so core A's current and VREF rise by at
    # least a R_out (1/R0A + 1/R1) for each volt; core B adds a little through the injection
    r_out = 5 * model.resistance(300.0, part["unit"]) + model.resistance(300.0, part["tail"])
    least = 2 * r_out * (1 / model.resistance(300.0, part["r0a"]) + 1 / (7 * model.resistance(300.0, part["unit"])))
    assert least < (shifted - nominal) / 100e-6 < 1.25 * least
