"""Each block's layout script draws the same shapes and pins whatever Python's
string hash order, so the floorplan's wire loads from a clean build match the
committed ones."""

import glob
import hashlib
import os
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import floorplan  # noqa: E402

SCRIPTS = sorted(os.path.basename(path)[:-3] for path in glob.glob(os.path.join(ROOT, "layout", "pbs_*.py")))
SEEDS = ("1", "2")


def geometry(path):
    library = gdstk.read_gds(path)
    shapes = []
    for cell in sorted(library.cells, key=lambda cell: cell.name):
        polygons = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(3).tolist())))
                          for p in cell.get_polygons())
        labels = sorted((label.text, label.layer, tuple(round(x, 3) for x in label.origin)) for label in cell.labels)
        shapes.append((cell.name, polygons, labels))
    return hashlib.sha256(repr(shapes).encode()).hexdigest()


def test_every_drawn_block_has_a_script():
    assert SCRIPTS == sorted(name for row in floorplan.ROWS for name in row)


@pytest.mark.parametrize("block", SCRIPTS)
def test_layout_independent_of_hash_seed(block, tmp_path):
    found = {}
    for seed in SEEDS:
        out = tmp_path / f"{block}_{seed}.gds"
        env = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", f"{block}.py"), str(out)],
                                cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stderr[-2000:]
        found[seed] = geometry(out)
    assert found[SEEDS[0]] == found[SEEDS[1]], f"{block}: the drawing depends on the hash seed"
