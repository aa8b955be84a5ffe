# ---------------------------------------------------------------------------------------------
# test_layout_implants.py: implant enclosure of the drawn cells
# ---------------------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import implants  # noqa: E402

LAYERS = {"diff": implants.DIFF, "tap": implants.TAP, "nsdm": implants.NSDM, "psdm": implants.PSDM}


def draw(tmp_path, script, patch=None):
    """A drawn cell's script run on a copy: its build/gds file under tmp_path."""
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / script, tmp_path / "layout" / script)
    if patch:
        subprocess.run(["patch", "-p1", "-F", "0", "-i", str(patch)], cwd=tmp_path, check=True,
                       capture_output=True)
    subprocess.run([sys.executable, f"layout/{script}"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "build" / "gds" / script.replace(".py", ".gds")


def gds(tmp_path, *boxes):
    """One top cell of (layer, x0, y0, x1, y1) boxes in um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    for layer, *b in boxes:
        top.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(*b))
    out = tmp_path / "case.gds"
    ly.write(str(out))
    return out


def p_tap(left, right):
    """Tap 1.0 x 0.4 with psdm 0.125 above and below, left and right as given."""
    return (("tap", 0, 0, 1.0, 0.4), ("psdm", -left, -0.125, 1.0 + right, 0.525))


@pytest.mark.parametrize("script", ["div_head.py", "replica.py"])
def test_drawn_cells_clean(script, tmp_path):
    assert implants.violations(draw(tmp_path, script)) == []


def test_planted_flush_tap(tmp_path):
    """The head's substrate tap at its psdm ends: both ends, at the edges' middles."""
    cell = draw(tmp_path, "div_head.py", CASES / "div_head_tap_flush.patch")
    assert implants.violations(cell) == [("psd.5b", -0.3, 0.3), ("psd.5b", 55.75, 0.3)]


def test_at_the_limit(tmp_path):
    assert implants.violations(gds(tmp_path, *p_tap(0.125, 0.125))) == []


@pytest.mark.parametrize("left, right, place", [(0.12, 0.2, (0.0, 0.2)), (0.2, 0.12, (1.0, 0.2))])
def test_short_side(left, right, place, tmp_path):
    """0.12 on one side, 0.2 on the other: the short side, in both orders."""
    assert implants.violations(gds(tmp_path, *p_tap(left, right))) == [("psd.5b", *place)]


def test_n_diffusion(tmp_path):
    case = gds(tmp_path, ("diff", 0, 0, 1.0, 0.6), ("nsdm", -0.2, -0.1, 1.2, 0.8))
    assert implants.violations(case) == [("nsd.5a", 0.5, 0.0)]


def test_butting_edge(tmp_path):
    """A p tap butting an n diffusion: the shared edge needs no enclosure, the far end does."""
    tap = (("tap", 0, 0, 0.5, 0.4), ("psdm", -0.125, -0.125, 0.5, 0.525))
    assert implants.violations(gds(tmp_path, *tap, ("diff", 0.5, 0, 1.5, 0.4),
                                   ("nsdm", 0.5, -0.125, 1.625, 0.525))) == []
    assert implants.violations(gds(tmp_path, *tap, ("diff", 0.5, 0, 1.5, 0.4),
                                   ("nsdm", 0.5, -0.125, 1.55, 0.525))) == [("nsd.5a", 1.5, 0.2)]


def test_outside_its_implant(tmp_path):
    """A tap past its psdm: the cut edge, and the part under no implant."""
    case = gds(tmp_path, ("tap", 0, 0, 1.0, 0.4), ("psdm", -0.125, -0.125, 0.8, 0.525))
    assert implants.violations(case) == [("psd.5b", 0.8, 0.2), ("sd.9", 0.9, 0.2)]


def test_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        implants.violations(tmp_path / "none.gds")


def test_garbled_file(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout\n" * 8)
    with pytest.raises(RuntimeError):
        implants.violations(bad)


def test_nothing_to_judge(tmp_path):
    with pytest.raises(ValueError, match="no diffusion or tap"):
        implants.violations(gds(tmp_path, ("psdm", 0, 0, 1, 1)))


def test_command(tmp_path):
    """Exit 1 on a fault or with no file, 0 on a clean one."""
    run = [sys.executable, str(ROOT / "layout" / "implants.py")]
    bad = subprocess.run(run + [str(gds(tmp_path, *p_tap(0.1, 0.2)))], capture_output=True, text=True)
    assert bad.returncode == 1 and "psd.5b at (0.0, 0.2)" in bad.stdout
    assert subprocess.run(run, capture_output=True).returncode == 1
    assert subprocess.run(run + [str(gds(tmp_path, *p_tap(0.2, 0.2)))]).returncode == 0
