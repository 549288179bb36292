import sys
from pathlib import Path

import numpy as np

from durabandgap.measure import band_crossing, emit, read

NETLIST = Path(__file__).resolve().parents[2] / "build" / "netlist" / "dbg_core.spice"


def device_sizes(path=NETLIST):
    """Instance name to its parameters, from the core's netlist (make netlist)."""
    if not path.is_file():
        raise SystemExit(f"{path}: no netlist of the core, run make netlist")
    sizes = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            sizes[words[0][1:].upper()] = {key.lower(): value for key, value in
                                           (word.split("=", 1) for word in words if "=" in word)}
    return sizes


def microns(value):
    return float(value.rstrip("u"))


SIZES = device_sizes()


def length(prefix):
    """A resistor's length in um, summed over the segments drawn in series."""
    return sum(microns(p["l"]) for name, p in SIZES.items() if name == prefix or name.startswith(prefix + "["))


R1_LENGTH = length("R1A2")
R1_OVER_R0A = R1_LENGTH / length("R0A")
R1_OVER_R0B = R1_LENGTH / length("R0B")
# b/a as drawn, from the copies' widths
RATIO_DRAWN = microns(SIZES["MPS"]["w"]) / microns(SIZES["MPO"]["w"])

CASCODES = {"ca1": ("dpa1", "a1"), "ca2": ("dpa2", "a2"), "cb1": ("dpb1", "b1"),
            "cb2": ("dpb2", "b2"), "ci1": ("dpi1", "b1"), "ci2": ("dpi2", "qb2"),
            "co": ("dpo", "vref"), "cs": ("dps", "nin2")}
MARGINS = {"mpa1": ("vdd", "dpa1"), "mpa2": ("vdd", "dpa2"), "mpb1": ("vdd", "dpb1"),
           "mpb2": ("vdd", "dpb2"), "mca1": ("dpa1", "a1"), "mca2": ("dpa2", "a2"),
           "mcb1": ("dpb1", "b1"), "mcb2": ("dpb2", "b2")}
COPIES_A = ["dpa1", "dpa2", "dpi1", "dpi2", "dpo"]
COPIES_B = ["dpb1", "dpb2", "dps"]


def both_sweeps(folder, stem, names):
    """Join the sweeps out from 25 C into one, in rising temperature."""
    pieces = [read(folder / f"{stem}_{side}.raw", *names) for side in ("cold", "hot")]
    temperature = np.concatenate([sweep for sweep, _ in pieces])
    order = np.argsort(temperature, kind="stable")
    temperature, keep = np.unique(temperature[order], return_index=True)
    vectors = {}
    for k, name in enumerate(names):
        values = np.concatenate([piece[k] for _, piece in pieces])
        vectors[name] = values[order][keep]
    return temperature, vectors


def bow_mv(temperature, values):
    line = np.polyval(np.polyfit(temperature, values, 1), temperature)
    return np.ptp(values - line) * 1e3


def slope_uv_per_k(temperature, values, at):
    near = np.abs(temperature - at) <= 10
    return np.polyval(np.polyder(np.polyfit(temperature[near], values[near], 2)), at) * 1e6


def cores(folder):
    names = ["v(vref)", "v(xdut.a2)", "v(xdut.xcore.qa2)", "v(xdut.b2)", "v(xdut.xcore.qb2)"]
    temperature, v = both_sweeps(folder, "core_tc", names)
    core_a = v["v(xdut.a2)"] + R1_OVER_R0A * (v["v(xdut.a2)"] - v["v(xdut.xcore.qa2)"])
    core_b = v["v(xdut.b2)"] + R1_OVER_R0B * (v["v(xdut.b2)"] - v["v(xdut.xcore.qb2)"])
    vref = v["v(vref)"]
    cancelled = core_a - RATIO_DRAWN * core_b
    return {
        "slope_a_42c_uv_per_k": slope_uv_per_k(temperature, core_a, 42),
        "slope_b_42c_uv_per_k": slope_uv_per_k(temperature, core_b, 42),
        "slope_vref_42c_uv_per_k": slope_uv_per_k(temperature, vref, 42),
        "bow_a_mv": bow_mv(temperature, core_a),
        "bow_b_mv": bow_mv(temperature, core_b),
        "bow_vref_mv": bow_mv(temperature, vref),
        "bow_a_ppm": bow_mv(temperature, core_a) / np.mean(core_a) * 1e3,
        "bow_b_ppm": bow_mv(temperature, core_b) / np.mean(core_b) * 1e3,
        "bow_vref_ppm": bow_mv(temperature, vref) / np.mean(vref) * 1e3,
        "bow_cancelled_mv": bow_mv(temperature, cancelled),
        "bow_cancelled_ppm": bow_mv(temperature, cancelled) / np.mean(cancelled) * 1e3,
        "ptp_a_mv": np.ptp(core_a) * 1e3,
        "ptp_b_mv": np.ptp(core_b) * 1e3,
        "ptp_vref_mv": np.ptp(vref) * 1e3,
        "core_a_27c_mv": np.interp(27, temperature, core_a) * 1e3,
        "core_b_27c_mv": np.interp(27, temperature, core_b) * 1e3,
    }


def fit(folder):
    """R0A and R0B for zero slope of each core at 42 C, then the ratio b/a that cancels the bows."""
    names = ["v(xdut.a2)", "v(xdut.xcore.qa2)", "v(xdut.b2)", "v(xdut.xcore.qb2)"]
    temperature, v = both_sweeps(folder, "core_tc", names)
    vbe_a, dvbe_a = v["v(xdut.a2)"], v["v(xdut.a2)"] - v["v(xdut.xcore.qa2)"]
    vbe_b, dvbe_b = v["v(xdut.b2)"], v["v(xdut.b2)"] - v["v(xdut.xcore.qb2)"]

    # V = Vbe1 + k dVbe, flat at 42 C
    k_a = -slope_uv_per_k(temperature, vbe_a, 42) / slope_uv_per_k(temperature, dvbe_a, 42)
    k_b = -slope_uv_per_k(temperature, vbe_b, 42) / slope_uv_per_k(temperature, dvbe_b, 42)
    core_a, core_b = vbe_a + k_a * dvbe_a, vbe_b + k_b * dvbe_b

    # VREF follows core_a - c core_b; the box TC does not depend on the scale
    def box_ppm(ratio):
        combined = core_a - ratio * core_b
        return np.ptp(combined) / np.mean(combined) / np.ptp(temperature) * 1e6

    ratios = np.linspace(0.5, 0.8, 301)
    box = [box_ppm(ratio) for ratio in ratios]
    return {
        "r0a_zero_slope_um": R1_LENGTH / k_a,
        "r0b_zero_slope_um": R1_LENGTH / k_b,
        "ratio_best": ratios[int(np.argmin(box))],
        "box_best_ppm": min(box),
        "box_drawn_ppm": box_ppm(RATIO_DRAWN),
        "gain_a_drawn": np.mean(core_a) / np.mean(core_a - RATIO_DRAWN * core_b),
    }


def noise_sources(path):
    """Each noise source's integrated output noise in V, and onoise_total, from `print all` of noise2."""
    sources, total = {}, None
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if not name.startswith("onoise_total") or not value.strip():
            continue
        value = float(value.split()[0])
        if name == "onoise_total":
            total = value
        else:
            # a flicker entry can come twice, once as zero
            key = name[len("onoise_total_"):]
            sources[key] = max(value, sources.get(key, 0.0))
    if total is None or not sources:
        raise SystemExit(f"{path}: no total or no noise sources")

    # drop the per-device totals, which are wrong for the OSDI devices
    names = sorted(sources)
    wholes = {name for name, after in zip(names, names[1:]) if after.startswith(name + "_")}
    return {name: value for name, value in sources.items() if name not in wholes}, total


def noise_device(source):
    """The instance a source belongs to, without the simulator's prefix letter and model name."""
    path, dot, _ = source.rpartition(".")
    if not dot:
        return source.split("_")[0]
    return path.split(".", 1)[1] if path[:2] in ("n.", "q.", "r.") else path


def noise_block(device):
    words = device.split(".")
    return ".".join(words[:2]) if words[0] == "xdut" else device


def noise(folder):
    """Output noise per device and per block, each the root-sum-square of its own sources."""
    sources, total = noise_sources(folder / "noise_parts.txt")
    power = {}
    for source, value in sources.items():
        device = noise_device(source)
        power[device] = power.get(device, 0.0) + value ** 2
    blocks = {}
    for device, square in power.items():
        blocks[noise_block(device)] = blocks.get(noise_block(device), 0.0) + square
    squares = sum(power.values())
    flicker = sum(value ** 2 for source, value in sources.items() if "flicker" in source or "1overf" in source
                  or "1/f" in source)

    print(f"sum of squares {squares ** 0.5 * 1e6:.1f} uVrms against onoise_total {total * 1e6:.1f} uVrms")
    for device, square in sorted(power.items(), key=lambda item: -item[1])[:12]:
        print(f"device {device}: {square ** 0.5 * 1e6:.1f} uVrms, {100 * square / squares:.1f} %")
    for block, square in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"block {block}: {square ** 0.5 * 1e6:.1f} uVrms, {100 * square / squares:.1f} %")

    figures = {"noise_total_uvrms": total * 1e6,
               "noise_sum_uvrms": squares ** 0.5 * 1e6,
               "noise_sum_error_pct": 100 * (squares ** 0.5 / total - 1),
               "noise_flicker_pct": 100 * flicker / squares}
    for block, square in blocks.items():
        figures[f"noise_{block.split('.')[-1].lstrip('x')}_pct"] = 100 * square / squares
    return figures


def headroom(folder):
    nodes = ["vdd", "vref", "a1", "a2", "b1", "b2", "qb2", "nin2"] + COPIES_A + COPIES_B
    names = [f"v({node})" if node in ("vdd", "vref") else
             f"v(xdut.{node})" if node in ("a1", "a2", "b1", "b2") else
             f"v(xdut.xcore.{node})" for node in nodes]
    saturation = [f"@n.xdut.xcore.x{name}.nsg13_lv_pmos[vdss]" for name in MARGINS]
    tail = ["v(xdut.xampa.tail)", "@n.xdut.xampa.xmt.nsg13_lv_nmos[vdss]"]
    temperature, vectors = both_sweeps(folder, "headroom", names + saturation + tail)
    v = dict(zip(nodes, (vectors[name] for name in names)))
    figures = {"vref_cold_mv": v["vref"][0] * 1e3, "vref_hot_mv": v["vref"][-1] * 1e3}

    # least margin over the saturation voltage, and where it falls
    for (name, (source, drain)), vdss in zip(MARGINS.items(), saturation):
        margin = v[source] - v[drain] - vectors[vdss]
        figures[f"margin_cold_{name}_mv"] = margin[0] * 1e3
        figures[f"margin_min_{name}_mv"] = np.min(margin) * 1e3
        figures[f"margin_min_{name}_at_c"] = temperature[np.argmin(margin)]
    margin = vectors[tail[0]] - vectors[tail[1]]
    figures["margin_cold_tail_a_mv"] = margin[0] * 1e3
    figures["vds_min_tail_a_mv"] = np.min(vectors[tail[0]]) * 1e3
    figures["margin_min_tail_a_mv"] = np.min(margin) * 1e3
    figures["margin_min_tail_a_at_c"] = temperature[np.argmin(margin)]

    # least source-drain voltage over temperature
    for name, (source, drain) in CASCODES.items():
        figures[f"vsd_min_m{name}_mv"] = np.min(v[source] - v[drain]) * 1e3
    for node in COPIES_A + COPIES_B:
        figures[f"vsd_min_mp{node[2:]}_mv"] = np.min(v["vdd"] - v[node]) * 1e3

    # spread of the mirror drains across the copies of one gate line
    spread_a = np.max([v[node] for node in COPIES_A], axis=0) - np.min([v[node] for node in COPIES_A], axis=0)
    spread_b = np.max([v[node] for node in COPIES_B], axis=0) - np.min([v[node] for node in COPIES_B], axis=0)
    for name, at in (("cold", -40), ("room", 27), ("hot", 125)):
        figures[f"spread_a_{name}_mv"] = np.interp(at, temperature, spread_a) * 1e3
        figures[f"spread_b_{name}_mv"] = np.interp(at, temperature, spread_b) * 1e3
    figures["spread_a_max_mv"] = np.max(spread_a) * 1e3
    figures["spread_b_max_mv"] = np.max(spread_b) * 1e3
    return figures


# ammeters of bench/design/ammeters.py, as ratio name, numerator, denominator
RATIOS = [
    ("a", "vd_mco", "vd_mca2"),
    ("a_channel", "vs_mpo", "vs_mpa2"),
    ("a_drain_leak", "vd_mco", "vs_mpo"),
    ("a_branch_leak", "vd_mca2", "vs_mpa2"),
    ("b", "vd_mnc", "vd_mcb2"),
    ("b_copy", "vd_mcs", "vd_mcb2"),
    ("b_channel", "vs_mps", "vs_mpb2"),
    ("b_sink_gates", "vd_mn1", "vd_mcs"),
    ("b_sink_mirror", "vs_mn2", "vs_mn1"),
]


def copies(folder):
    """Each copy's ratio to its branch over temperature: its spread and its bow after the best line, in ppm."""
    names = sorted({name for _, top, bottom in RATIOS for name in (top, bottom)})
    temperature, vectors = both_sweeps(folder, "copies", [f"i(v.xdut.xcore.{name})" for name in names])
    current = {name: vectors[f"i(v.xdut.xcore.{name})"] for name in names}
    figures = {}
    for label, top, bottom in RATIOS:
        ratio = np.abs(current[top] / current[bottom])
        ppm = (ratio / np.interp(27, temperature, ratio) - 1) * 1e6
        figures[f"{label}_27c"] = np.interp(27, temperature, ratio)
        figures[f"{label}_cold_ppm"] = ppm[0]
        figures[f"{label}_hot_ppm"] = ppm[-1]
        figures[f"{label}_spread_ppm"] = np.ptp(ppm)
        figures[f"{label}_bow_ppm"] = bow_mv(temperature, ppm) / 1e3
    return figures


def supply(folder):
    """Lowest supply above which VREF stays within 1 % of its value at the corner's supply."""
    import os
    vdd_run = float(os.environ["SIGNOFF_VDD"])
    supply, (vref,) = read(folder / "supply_dc.raw", "v(vref)")
    order = np.argsort(supply)
    supply, vref = supply[order], vref[order]
    final = np.interp(vdd_run, supply, vref)
    outside = np.abs(vref / final - 1) > 0.01
    last = np.flatnonzero(outside)[-1] if outside.any() else -1
    return {"vref_run_mv": final * 1e3, "vdd_within_1pct": supply[last + 1],
            "vref_at_1v_mv": np.interp(1.0, supply, vref) * 1e3}


def supply_free(folder):
    """Lowest supply on a slow fall above which VREF, without dbg_ready, stays within 1 % of
    its value at the corner's supply."""
    import os
    vdd_run = float(os.environ["SIGNOFF_VDD"])
    time, (supply, vref) = read(folder / "supply_free.raw", "v(vdd)", "v(vref)")
    fall = time > 250e-6
    supply, vref = supply[fall], vref[fall]
    order = np.argsort(supply)
    final = np.interp(vdd_run, supply[order], vref[order])
    outside = np.flatnonzero(np.abs(vref / final - 1) > 0.01)
    if not outside.size:
        raise SystemExit("supply_free: VREF stays within 1 % down to 0.8 V")
    return {"vref_free_mv": final * 1e3, "vdd_within_1pct": supply[outside[0]]}


def trip_fall(folder):
    """Supply on a slow fall at which dbg_ready's supply trip fires: its inverter's output sub
    leaves VSS (0.1 V). Also the supply at which the comparator node su falls to half the
    supply, and VREF there."""
    time, (supply, vref, su, sub) = read(folder / "trip_fall.raw", "v(vdd)", "v(vref)",
                                         "v(xdut.xready.su)", "v(xdut.xready.sub)")
    fired = np.flatnonzero(sub > 0.1)
    half = np.flatnonzero(su < supply / 2)
    if not fired.size or not half.size:
        raise SystemExit("trip_fall: the supply trip does not fire on the fall to 0.8 V")
    if su[0] < supply[0] / 2 or supply[0] - supply[fired[0]] < 0.01:
        raise SystemExit(f"trip_fall: the trip fires at {supply[fired[0]]:.4f} V, "
                         "within 10 mV of the start of the fall, or su starts low")
    return {"vdd_trip": supply[fired[0]], "vdd_su_half": supply[half[0]],
            "vref_at_trip_mv": vref[fired[0]] * 1e3,
            "trip_below_1v08_mv": (1.08 - supply[fired[0]]) * 1e3}


def core_check(folder):
    """Margin of dbg_ready's check that core B runs at its own current: how far p falls below
    its running value (the operating point, with no shift) before the check's inverter output
    pe falls to 0.9 of the supply, as a current from p into pl rises slowly from -100 nA."""
    time, (supply, p, pe) = read(folder / "core_check.raw", "v(vdd)", "v(xdut.xready.p)",
                                 "v(xdut.xready.pe)")
    # the rising part of the shift of core_check.cir, from 100 us
    rising = time >= 100e-6
    edge = 0.9 * supply
    if pe[rising][0] < edge[rising][0]:
        raise SystemExit("core_check: pe is low with p about 44 mV above its running value")
    low = np.flatnonzero(rising & (pe < edge))
    if not low.size:
        raise SystemExit("core_check: pe does not fall on the shift to 400 nA")
    # p where pe less its edge crosses zero, between the last sample above and the first below
    p_flip = band_crossing(p, pe - edge, low[0] - 1, 0.0, 0.0)
    return {"p_run": p[0], "p_flip": p_flip, "margin_mv": (p[0] - p_flip) * 1e3,
            "pe_run": pe[0]}


if __name__ == "__main__":
    command, folder = sys.argv[1], Path(sys.argv[2])
    emit({"cores": cores, "fit": fit, "noise": noise, "headroom": headroom, "copies": copies, "supply": supply, "supply_free": supply_free, "trip_fall": trip_fall, "core_check": core_check}[command](folder))
