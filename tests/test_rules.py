import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

# runs under $PYTHON_EXE, which has the klayout module that the venv lacks
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, *place in json.load(sys.stdin):
    shapes = top.shapes(layout.layer(layer, datatype))
    if isinstance(place[-1], str):
        shapes.insert(db.DText(place[2], db.DTrans(db.DVector(place[0], place[1]))))
    else:
        shapes.insert(db.DBox(*place))
layout.write(sys.argv[1])
"""

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
VIA1, VIA2 = (19, 0), (29, 0)
METAL1_TEXT, METAL2_PIN, METAL3_PIN = (8, 25), (10, 2), (30, 2)


def klayout_python():
    python = os.environ.get("PYTHON_EXE", "")
    assert python and os.access(python, os.X_OK), "PYTHON_EXE must name a Python with the klayout module"
    return python


def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def text(layer, x, y, string):
    return [*layer, x, y, string]


def draw(path, shapes):
    subprocess.run([klayout_python(), "-c", DRAW, str(path)], input=json.dumps(shapes), text=True, check=True,
                   timeout=60)
    return path


def rules(path):
    return subprocess.run([klayout_python(), str(RULES), str(path)], capture_output=True, text=True, timeout=300)


def measured(stdout):
    counts = re.search(r"LU\.b: (\d+) N\+ areas outside NWell, (\d+) contacted pSD ties on VSS", stdout)
    beyond = re.search(r"LU\.b: (\d+) N\+ areas beyond 20 um", stdout)
    worst = re.search(r"LU\.b: worst distance ([\d.]+) um, at \(([-\d.]+), ([-\d.]+)\)", stdout)
    assert counts and beyond, stdout
    return {
        "areas": int(counts[1]),
        "ties": int(counts[2]),
        "beyond": int(beyond[1]),
        "worst": float(worst[1]) if worst else None,
        "spot": (float(worst[2]), float(worst[3])) if worst else None,
    }


def tie(x1, y1, x2, y2, pitch=5.0):
    """A pSD strip with a row of contacts under Metal1."""
    shapes = [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1), box(METAL1, x1, y1, x2, y2)]
    horizontal = x2 - x1 >= y2 - y1
    length = x2 - x1 if horizontal else y2 - y1
    count = max(1, int(length // pitch))
    for k in range(count):
        along = (k + 0.5) * length / count
        x, y = (x1 + along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, y1 + along)
        shapes.append(box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return shapes


def ring(x1, y1, x2, y2, width, contacts):
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    if contacts:
        return [shape for side in sides for shape in tie(*side, pitch=1.0)]
    return [shape for x, y, right, top in sides for shape in (box(ACTIV, x, y, right, top), box(PSD, x, y, right, top))]


def squares(size, pitch, count, offset):
    """A count x count array of N+ squares."""
    return [box(ACTIV, offset + i * pitch, offset + j * pitch, offset + i * pitch + size, offset + j * pitch + size)
            for i in range(count) for j in range(count)]


# a VSS net far from everything else, for layouts whose ties are not the point
VSS_STUB = [box(METAL1, -50, -50, -49, -49), text(METAL1_TEXT, -49.5, -49.5, "VSS")]


def pair(layer, width, length, space, x=0):
    return [box(layer, x, 50, x + width, 50 + length), box(layer, x + width + space, 50, x + 2 * width + space, 50 + length)]


CLEAN = [
    box(ACTIV, 0, 0, 1, 1),
    *tie(15, 0, 16, 1), text(METAL1_TEXT, 15.5, 0.5, "VSS"),
    box(ACTIV, 40, 0, 41, 1), box(NWELL, 39, -1, 42, 2),
    *pair(METAL1, 0.5, 5, 0.22),
    *pair(METAL2, 0.5, 5, 0.24, x=10),
    *pair(METAL1, 0.3, 5, 0.18, x=20),
    *pair(METAL3, 0.5, 0.9, 0.21, x=30),
    *pair(METAL2, 12, 12, 0.6, x=40),
    *pair(TOPMETAL2, 6, 40, 4.5, x=80),
]


def test_clean_layout_passes(tmp_path):
    done = rules(draw(tmp_path / "clean.gds", CLEAN))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "0 violations" in done.stdout
    lu_b = measured(done.stdout)
    assert (lu_b["areas"], lu_b["ties"], lu_b["beyond"]) == (1, 1, 0)
    assert lu_b["worst"] == pytest.approx(15.0, abs=0.05)


def test_far_n_active_fails_lu_b(tmp_path):
    shapes = [box(ACTIV, 0, 0, 1, 1), *tie(25, 0, 26, 1), text(METAL1_TEXT, 25.5, 0.5, "VSS")]
    done = rules(draw(tmp_path / "far.gds", shapes))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "LU.b: N+ active at" in done.stdout
    lu_b = measured(done.stdout)
    assert (lu_b["areas"], lu_b["ties"], lu_b["beyond"]) == (1, 1, 1)
    assert lu_b["worst"] == pytest.approx(25.0, abs=0.05)
    assert lu_b["spot"][0] == pytest.approx(0.0, abs=0.05)


def ringed(contacts, vias):
    """3 x 3 N+ squares of 2 um at a 30 um pitch, each in a pSD ring 1 um away, and a VSS net on Metal2."""
    shapes = squares(2, 30, 3, 0)
    for i in range(3):
        for j in range(3):
            x, y = 30 * i, 30 * j
            shapes += ring(x - 1.5, y - 1.5, x + 3.5, y + 3.5, 0.5, contacts)
            if vias:
                shapes.append(box(VIA1, x + 0.9, y - 1.35, x + 1.1, y - 1.15))
        shapes.append(box(METAL2, -3, 30 * i - 1.5, 65, 30 * i - 1.0))
    shapes += [box(METAL2, -3, -2, -2.5, 62), text(METAL2_PIN, -2.75, 30, "VSS")]
    return shapes


@pytest.mark.parametrize("contacts, vias", [(False, False), (True, False)], ids=["bare", "off-vss"])
def test_rings_not_on_vss_fail_lu_b(tmp_path, contacts, vias):
    done = rules(draw(tmp_path / "rings.gds", ringed(contacts, vias)))
    assert done.returncode == 1, done.stdout + done.stderr
    lu_b = measured(done.stdout)
    assert (lu_b["areas"], lu_b["ties"], lu_b["beyond"]) == (9, 0, 9)
    assert "worst distance unbounded" in done.stdout


def test_rings_on_vss_pass_lu_b(tmp_path):
    done = rules(draw(tmp_path / "rings.gds", ringed(contacts=True, vias=True)))
    assert done.returncode == 0, done.stdout + done.stderr
    lu_b = measured(done.stdout)
    assert (lu_b["areas"], lu_b["ties"], lu_b["beyond"]) == (9, 9, 0)
    # the farthest point is a square's centre, 2 um inside the ring's hole
    assert lu_b["worst"] == pytest.approx(2.0, abs=0.05)
    x, y = lu_b["spot"]
    assert (x % 30, y % 30) == (pytest.approx(1.0, abs=0.1), pytest.approx(1.0, abs=0.1))


def cross_distance(x, y):
    return min(abs(x - 100) - 0.5, abs(y - 100) - 0.5)


def test_array_with_one_cross_of_ties_fails_lu_b(tmp_path):
    array = squares(1, 5, 40, 2)
    shapes = array + tie(0, 99.5, 200, 100.5) + tie(99.5, 0, 100.5, 200) + [text(METAL1_TEXT, 100, 100, "VSS")]
    done = rules(draw(tmp_path / "cross.gds", shapes))
    assert done.returncode == 1, done.stdout + done.stderr

    # each square's farthest point from the cross is one of its corners
    expected = sum(1 for _, _, x1, y1, x2, y2 in array
                   if max(cross_distance(x, y) for x in (x1, x2) for y in (y1, y2)) > 20)
    lu_b = measured(done.stdout)
    assert (lu_b["areas"], lu_b["ties"], lu_b["beyond"]) == (1600, 1, expected)
    assert lu_b["worst"] == pytest.approx(97.5, abs=0.1)
    corners = [(2, 2), (2, 198), (198, 2), (198, 198)]
    assert any(abs(lu_b["spot"][0] - x) < 0.5 and abs(lu_b["spot"][1] - y) < 0.5 for x, y in corners), lu_b


def meshed(vias):
    """N+ squares over 200 x 200 um, ties in rows and columns at a 40 um pitch, VSS labelled on Metal3."""
    shapes = squares(1, 5, 40, 2)
    for centre in range(0, 201, 40):
        shapes += tie(centre - 0.5, -0.5, centre + 0.5, 200.5) + tie(-0.5, centre - 0.5, 200.5, centre + 0.5)
    shapes += [box(METAL2, -0.5, -0.5, 0.5, 0.5), box(METAL3, -0.5, -0.5, 0.5, 0.5), text(METAL3_PIN, 0, 0, "VSS")]
    if vias:
        shapes += [box(VIA1, -0.1, -0.1, 0.1, 0.1), box(VIA2, -0.1, -0.1, 0.1, 0.1)]
    return shapes


def test_array_with_ties_at_40_um_passes_lu_b(tmp_path):
    done = rules(draw(tmp_path / "mesh.gds", meshed(vias=True)))
    assert done.returncode == 0, done.stdout + done.stderr
    lu_b = measured(done.stdout)
    assert (lu_b["areas"], lu_b["ties"], lu_b["beyond"]) == (1600, 1, 0)
    assert lu_b["worst"] == pytest.approx(17.5, abs=0.05)


def test_array_with_ties_off_vss_fails_lu_b(tmp_path):
    done = rules(draw(tmp_path / "mesh.gds", meshed(vias=False)))
    assert done.returncode == 1, done.stdout + done.stderr
    lu_b = measured(done.stdout)
    assert (lu_b["areas"], lu_b["ties"], lu_b["beyond"]) == (1600, 0, 1600)


@pytest.mark.parametrize("label", [[], [text(METAL1_TEXT, 30, 30, "VSS")]], ids=["none", "off-metal"])
def test_layout_without_a_vss_net_fails(tmp_path, label):
    shapes = [shape for shape in CLEAN if shape[-1] != "VSS"] + label
    done = rules(draw(tmp_path / "unlabelled.gds", shapes))
    assert done.returncode == 2, done.stdout + done.stderr
    assert "VSS" in done.stderr


@pytest.mark.parametrize("layer, width, length, space, name", [
    (METAL1, 0.5, 5, 0.2, "Metal1"),
    (METAL3, 0.4, 5, 0.22, "Metal3"),
    (METAL2, 12, 12, 0.5, "Metal2"),
    (TOPMETAL2, 6, 60, 4.5, "TopMetal2"),
])
def test_close_wide_lines_fail(tmp_path, layer, width, length, space, name):
    done = rules(draw(tmp_path / "close.gds", pair(layer, width, length, space) + VSS_STUB))
    assert done.returncode == 1, done.stdout + done.stderr
    assert name in done.stdout


def test_missing_gds_fails(tmp_path):
    done = rules(tmp_path / "absent.gds")
    assert done.returncode == 2, done.stdout + done.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    done = rules(path)
    assert done.returncode == 2, done.stdout + done.stderr
