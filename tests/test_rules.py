import json
import os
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
for layer, datatype, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def klayout_python():
    python = os.environ.get("PYTHON_EXE", "")
    assert python and os.access(python, os.X_OK), "PYTHON_EXE must name a Python with the klayout module"
    return python


def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def draw(path, shapes):
    subprocess.run([klayout_python(), "-c", DRAW, str(path), json.dumps(shapes)], check=True, timeout=60)
    return path


def rules(path):
    return subprocess.run([klayout_python(), str(RULES), str(path)], capture_output=True, text=True, timeout=120)


def pair(layer, width, length, space, x=0):
    return [box(layer, x, 50, x + width, 50 + length), box(layer, x + width + space, 50, x + 2 * width + space, 50 + length)]


CLEAN = [
    box(ACTIV, 0, 0, 1, 1),
    box(ACTIV, 15, 0, 16, 1), box(PSD, 14.9, -0.1, 16.1, 1.1),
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


def test_far_n_active_fails_lu_b(tmp_path):
    shapes = [box(ACTIV, 0, 0, 1, 1), box(ACTIV, 25, 0, 26, 1), box(PSD, 24.9, -0.1, 26.1, 1.1)]
    done = rules(draw(tmp_path / "far.gds", shapes))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "LU.b" in done.stdout


@pytest.mark.parametrize("layer, width, length, space, name", [
    (METAL1, 0.5, 5, 0.2, "Metal1"),
    (METAL3, 0.4, 5, 0.22, "Metal3"),
    (METAL2, 12, 12, 0.5, "Metal2"),
    (TOPMETAL2, 6, 60, 4.5, "TopMetal2"),
])
def test_close_wide_lines_fail(tmp_path, layer, width, length, space, name):
    done = rules(draw(tmp_path / "close.gds", pair(layer, width, length, space)))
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
