"""Figures from ngspice raw files that the testbenches cannot make with .meas."""

import argparse
import logging
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead


class MeasureError(Exception):
    """A figure that cannot be computed; figures holds those that may still be printed."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


# raw file access

def vector_names(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return [name, name[2:-1]]
    if name.startswith("i(") and name.endswith(")"):
        return [name, name[2:-1] + "#branch"]
    if name.endswith("#branch"):
        return [name, f"i({name[:-7]})"]
    return [name, f"v({name})"]


def source_current(source):
    source = source.strip()
    if source.lower().startswith("i(") or source.lower().endswith("#branch"):
        return source
    return f"i({source})"


def read(path, *names, complex_data=False):
    """Return the scale and the named vectors of the one swept analysis in a raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")

    # spicelib reads lazily, so a truncated file can fail at any of these calls
    try:
        plots = RawRead(path, verbose=False).plots
        if not plots:
            raise MeasureError(f"{path}: no analysis in the file (empty or not a raw file)")
        plots = [plot for plot in plots if plot.has_axis]
        if len(plots) != 1:
            raise MeasureError(f"{path}: {len(plots)} swept analyses, expected one")
        plot = plots[0]
        scale = plot.get_trace(0).get_wave()
        available = plot.get_trace_names()
        vectors = []
        for name in names:
            candidates = vector_names(name)
            found = [trace for trace in available if trace.lower() in candidates]
            if not found:
                shown = ", ".join(available[:12]) + (", ..." if len(available) > 12 else "")
                raise MeasureError(f"{path}: no vector {name} (has {shown})")
            vectors.append(np.asarray(plot.get_wave(found[0])))
    except MeasureError:
        raise
    except Exception as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise MeasureError(f"{path}: unreadable raw file ({reason})") from None

    # checks
    scale = np.asarray(scale)
    if scale.size == 0:
        raise MeasureError(f"{path}: no data points")
    if not np.all(np.isfinite(scale)):
        raise MeasureError(f"{path}: the scale holds values that are not finite")
    scale = scale.real
    for name, values in zip(names, vectors):
        if values.shape != scale.shape:
            raise MeasureError(f"{path}: {name} has {values.size} points, the scale {scale.size}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} holds values that are not finite")
        if np.iscomplexobj(values) and not complex_data:
            if np.any(values.imag != 0):
                raise MeasureError(f"{path}: {name} is complex, expected a real sweep")
    if not complex_data:
        vectors = [values.real for values in vectors]
    return scale, vectors


def at_frequency(frequency, values, target, path):
    """Interpolate linearly in log10(f); the target must lie inside the sweep."""
    order = np.argsort(frequency)
    frequency, values = frequency[order], values[order]
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: scale is not a frequency sweep above 0 Hz")
    tolerance = 1e-9 * target
    if not frequency[0] - tolerance <= target <= frequency[-1] + tolerance:
        raise MeasureError(
            f"{path}: {target:g} Hz outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    value = np.interp(np.log10(target), np.log10(frequency), values)
    if not np.isfinite(value):
        raise MeasureError(f"{path}: no finite value at {target:g} Hz")
    return float(value)


# measurements

def temperature_coefficient(paths, node, name="tc_ppm"):
    """Box TC over one or more sweeps, such as two out from the run's temperature, and the bow
    left after the best straight line."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    pieces = [read(path, node) for path in paths]
    temperature = np.concatenate([sweep for sweep, _ in pieces])
    voltage = np.concatenate([vectors[0] for _, vectors in pieces])
    path = ", ".join(str(path) for path in paths)
    if voltage.size < 2:
        raise MeasureError(f"{path}: {voltage.size} temperature point, need two or more")
    span = temperature.max() - temperature.min()
    mean = voltage.mean()
    if span <= 0:
        raise MeasureError(f"{path}: the sweep spans no temperature")
    if mean == 0:
        raise MeasureError(f"{path}: {node} has a mean of zero")

    low, high = np.argmin(voltage), np.argmax(voltage)
    line = np.polyval(np.polyfit(temperature, voltage, 1), temperature)
    return {
        name: (voltage[high] - voltage[low]) / (abs(mean) * span) * 1e6,
        "vref_min_mv": voltage[low] * 1e3,
        "vref_max_mv": voltage[high] * 1e3,
        "t_min_c": temperature[low],
        "t_max_c": temperature[high],
        "bow_mv": np.ptp(voltage - line) * 1e3,
    }


def peak_to_peak(path, node, name="dvref_mv"):
    _, (values,) = read(path, node)
    if values.size < 2:
        raise MeasureError(f"{path}: {values.size} sweep point, need two or more")
    return {name: np.ptp(values) * 1e3}


def supply_rejection(path, node, ref, frequency, name="psrr_db"):
    sweep, (output, supply) = read(path, node, ref, complex_data=True)
    with np.errstate(divide="ignore", invalid="ignore"):
        rejection = -20 * np.log10(np.abs(output / supply))
    return {name: at_frequency(sweep, rejection, frequency, path)}


def band_crossing(time, values, k, lower, upper):
    """Time where the segment from sample k (outside) to k + 1 (inside) meets the band."""
    edge = upper if values[k] > upper else lower
    fraction = (values[k] - edge) / (values[k] - values[k + 1])
    return time[k] + fraction * (time[k + 1] - time[k])


def window_mean(time, values, start):
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0])


def settling(path, node, ramp, low, high, band, tail):
    if not (tail > 0 and band > 0 and ramp >= 0 and low < high):
        raise MeasureError("need tail > 0, band > 0, ramp >= 0 and low < high")
    time, (values,) = read(path, node)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not rise monotonically")
    end = time[-1]
    if end <= ramp + tail:
        raise MeasureError(
            f"{path}: run ends at {end * 1e6:g} us, "
            f"not after ramp + tail = {(ramp + tail) * 1e6:g} us")

    # final value
    start = end - tail
    final = window_mean(time, values, start)
    if not low <= final <= high:
        raise MeasureError(
            f"final VREF {final * 1e3:.6g} mV outside {low * 1e3:g} to {high * 1e3:g} mV: "
            "no settling time", {"vref_mv": final * 1e3})

    # band excursions
    lower, upper = sorted((final * (1 - band), final * (1 + band)))
    outside = (values < lower) | (values > upper)
    if np.any(outside & (time >= start)):
        raise MeasureError(
            f"VREF leaves the {band * 100:g} % band inside the last {tail * 1e6:g} us: not settled",
            {"vref_mv": final * 1e3})
    if outside.any():
        last = np.flatnonzero(outside)[-1]
        settle = band_crossing(time, values, last, lower, upper)
    else:
        settle = 0.0
    first = np.flatnonzero(~outside)[0]
    enter = time[0] if first == 0 else band_crossing(time, values, first - 1, lower, upper)

    return {
        "settle_us": settle * 1e6,
        "vref_mv": final * 1e3,
        "enter_us": enter * 1e6,
        "ramp_end_us": ramp * 1e6,
        "vref_peak_mv": values.max() * 1e3,
    }


def ready_high(flag, rail, floor):
    """READY high: above half the supply and above the floor, as a CMOS input reads it."""
    return (flag > 0.5 * rail) & (flag > floor)


def ready_check(path, node, ready, supply, band, tail, origin, floor):
    """READY against VREF: when it last rises, and how often it is high with VREF out of band."""
    if not (tail > 0 and band > 0 and floor >= 0):
        raise MeasureError("need tail > 0, band > 0 and floor >= 0")
    time, (values, flag, rail) = read(path, node, ready, supply)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not rise monotonically")
    if time[-1] <= origin + tail:
        raise MeasureError(f"{path}: run ends at {time[-1] * 1e6:g} us, before origin + tail")

    final = window_mean(time, values, time[-1] - tail)
    figures = {}

    high = ready_high(flag, rail, floor)
    outside = np.abs(values - final) > band * abs(final)
    wrong = high & outside
    figures["ready_out_count"] = float(np.count_nonzero(wrong[1:] & ~wrong[:-1]) + wrong[0])
    figures["ready_end"] = float(bool(np.all(high[time >= time[-1] - tail])))

    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    rises = rises[time[rises] >= origin]
    if not rises.size or not figures["ready_end"]:
        raise MeasureError("READY does not rise for good after the origin", figures)
    figures["ready_us"] = (time[rises[-1]] - origin) * 1e6
    return figures


def final_state(path, node, ready, supply, tail, floor):
    """The node's mean over the last tail and whether READY is high all through it, for runs
    in which the reference may not start: neither needs a settling time nor a READY edge."""
    if not (tail > 0 and floor >= 0):
        raise MeasureError("need tail > 0 and floor >= 0")
    time, (values, flag, rail) = read(path, node, ready, supply)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not rise monotonically")
    if time[-1] <= tail:
        raise MeasureError(f"{path}: run ends at {time[-1] * 1e6:g} us, before the tail")
    start = time[-1] - tail
    high = ready_high(flag, rail, floor)
    return {"vref_mv": window_mean(time, values, start) * 1e3,
            "ready_end": float(bool(np.all(high[time >= start])))}


def loop_gain(voltage_raw, current_raw, node, probe):
    """Loop gain T(f) by Tian's method from the voltage and the current injection runs.

    Return (f, T); T is positive at low frequency for a negative-feedback loop.
    """
    # node X must be the + terminal of the probe source (VPROBE X Y 0): ngspice's i(VPROBE)
    # then flows from X through the probe to Y, and the current source pushes into X. With
    # these signs the formula gives the same T whichever side of the break X is on.
    current = source_current(probe)
    frequency, (v1, i1) = read(voltage_raw, node, current, complex_data=True)
    frequency_i, (v2, i2) = read(current_raw, node, current, complex_data=True)
    same_grid = frequency.shape == frequency_i.shape and np.allclose(
        frequency, frequency_i, rtol=1e-9, atol=0)
    if not same_grid:
        raise MeasureError(f"{voltage_raw} and {current_raw} are not on one frequency grid")

    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = d / (1 - d)
    if not np.all(np.isfinite(gain)):
        raise MeasureError(f"{voltage_raw}: loop gain is not finite at every frequency")
    order = np.argsort(frequency)
    return frequency[order], gain[order]


def phase_margin(voltage_raw, current_raw, node, probe, name="pm_deg", at=None):
    frequency, gain = loop_gain(voltage_raw, current_raw, node, probe)
    if np.any(frequency <= 0):
        raise MeasureError(f"{voltage_raw}: scale is not a frequency sweep above 0 Hz")
    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # first fall through 0 dB
    above = magnitude >= 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise MeasureError(
            f"{voltage_raw}: |T| does not fall through 1 "
            f"between {frequency[0]:g} and {frequency[-1]:g} Hz")
    k = falls[0]
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_frequency = np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k])
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])

    figures = {
        name: 180 + crossing_phase,
        f"{name}_ugf_khz": 10 ** log_frequency / 1e3,
        f"{name}_dc_db": magnitude[0],
    }
    if at is not None:
        figures[f"{name}_at_db"] = at_frequency(frequency, magnitude, at, voltage_raw)
    return figures


# command line

def emit(figures):
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {float(value):.6g}")


def build_parser():
    parser = argparse.ArgumentParser(prog="python -m durabandgap.measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tc", help="box-method TC of one or more DC temperature sweeps")
    command.add_argument("raw", nargs="+")
    command.add_argument("--node", required=True)
    command.add_argument("--name", default="tc_ppm")
    command.set_defaults(run=lambda args: temperature_coefficient(args.raw, args.node, args.name))

    command = commands.add_parser("ptp", help="peak-to-peak of a vector in mV")
    command.add_argument("raw")
    command.add_argument("--node", required=True)
    command.add_argument("--name", default="dvref_mv")
    command.set_defaults(run=lambda args: peak_to_peak(args.raw, args.node, args.name))

    command = commands.add_parser("psrr", help="rejection of ref at node from an AC sweep, in dB")
    command.add_argument("raw")
    command.add_argument("--node", required=True)
    command.add_argument("--ref", required=True)
    command.add_argument("--freq", type=float, required=True)
    command.add_argument("--name", default="psrr_db")
    command.set_defaults(
        run=lambda args: supply_rejection(args.raw, args.node, args.ref, args.freq, args.name))

    command = commands.add_parser("settle", help="settling of a node in a transient")
    command.add_argument("raw")
    command.add_argument("--node", required=True)
    command.add_argument("--ramp", type=float, required=True, help="supply ramp time, s")
    command.add_argument("--low", type=float, required=True, help="lowest final value, V")
    command.add_argument("--high", type=float, required=True, help="highest final value, V")
    command.add_argument("--band", type=float, required=True, help="settling band, relative")
    command.add_argument("--tail", type=float, required=True, help="window for the final value, s")
    command.set_defaults(run=lambda args: settling(
        args.raw, args.node, args.ramp, args.low, args.high, args.band, args.tail))

    def ready_arguments(command):
        command.add_argument("raw")
        command.add_argument("--node", required=True)
        command.add_argument("--ready", required=True, help="the READY vector")
        command.add_argument("--supply", required=True,
                             help="the supply vector READY is read against")
        command.add_argument("--tail", type=float, required=True,
                             help="window for the final value, s")
        command.add_argument("--floor", type=float, default=0.1, help="lowest READY read as high, V")

    command = commands.add_parser("ready", help="READY against the settling band of a node")
    ready_arguments(command)
    command.add_argument("--band", type=float, required=True, help="settling band, relative")
    command.add_argument("--origin", type=float, default=0.0, help="time that ready_us counts from, s")
    command.set_defaults(run=lambda args: ready_check(
        args.raw, args.node, args.ready, args.supply, args.band, args.tail, args.origin, args.floor))

    command = commands.add_parser("final", help="a node's final value and READY at the end")
    ready_arguments(command)
    command.set_defaults(run=lambda args: final_state(
        args.raw, args.node, args.ready, args.supply, args.tail, args.floor))

    command = commands.add_parser("loop", help="phase margin by Tian's method")
    command.add_argument("vraw", help="run with the probe source at AC 1")
    command.add_argument("iraw", help="run with the current source at AC 1")
    command.add_argument("--node", required=True, help="node at the probe source's + terminal")
    command.add_argument("--probe", required=True, help="zero-volt probe source")
    command.add_argument("--name", default="pm_deg")
    command.add_argument("--at", type=float, help="also print |T| in dB at this frequency")
    command.set_defaults(
        run=lambda args: phase_margin(args.vraw, args.iraw, args.node, args.probe, args.name, args.at))
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        figures = args.run(args)
        if not all(np.isfinite(value) for value in figures.values()):
            raise MeasureError("a figure came out not finite")
    except MeasureError as error:
        emit(error.figures)
        print(f"durabandgap.measure: error: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
