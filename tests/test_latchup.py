import subprocess
import sys

import klayout.db as db

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "out" / "latchup"
ACTIV, CONT, NWELL, PSD = (1, 0), (6, 0), (31, 0), (14, 0)


def write_gds(path, n_activ, nwell=None, contacted=True):
    # one substrate tie at x = 0 to 1 um, and N+ Activ boxes given in um
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    box(ACTIV, 0, 0, 1, 1)
    box(PSD, -0.1, -0.1, 1.1, 1.1)
    if contacted:
        box(CONT, 0.42, 0.42, 0.58, 0.58)
    for rect in n_activ:
        box(ACTIV, *rect)
    if nwell:
        box(NWELL, *nwell)
    CASES.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def check(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "latchup.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_diffusion_within_reach_passes():
    result = check(write_gds(CASES / "near.gds", [(5, 0, 15, 1)]))
    assert result.returncode == 0, result.stdout
    assert "case: LU.b: 0 part(s)" in result.stdout


def test_far_part_of_one_shape_is_found():
    # one shape from 5 to 30 um: its near end is within reach, its far end is not
    result = check(write_gds(CASES / "far.gds", [(5, 0, 30, 1)]))
    assert result.returncode == 1
    assert "case: LU.b: 1 part(s)" in result.stdout
    far = [line for line in result.stdout.splitlines() if " at (" in line]
    assert len(far) == 1
    x = float(far[0].split(" at (")[1].split(",")[0])
    assert 21 < x < 30


def test_diffusion_inside_nwell_is_not_judged():
    result = check(write_gds(CASES / "ntap.gds", [(40, 0, 42, 1)], nwell=(39, -1, 43, 2)))
    assert result.returncode == 0, result.stdout


def test_tie_without_contact_is_no_tie():
    result = check(write_gds(CASES / "open.gds", [(5, 0, 15, 1)], contacted=False))
    assert result.returncode == 1


def test_missing_file_fails():
    result = check(CASES / "none.gds")
    assert result.returncode == 1
    assert "not checked" in result.stdout
    assert check().returncode == 1
