"""The drawn core's KLayout script draws the same geometry whatever Python's string hashing."""
import os
import shutil
import subprocess

import pytest

from conftest import ROOT


def draw(seed, path):
    if shutil.which("klayout") is None or "PDK_ROOT" not in os.environ:
        pytest.fail("klayout or PDK_ROOT is missing: the drawing cannot be made")
    environment = dict(os.environ, PYTHONHASHSEED=str(seed), VOLANT_GDS=str(path),
                       VOLANT_ROOT=str(ROOT),
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"],
                                                 "ihp-sg13g2/libs.tech/klayout"))
    environment.pop("VOLANT_PNG", None)
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "volant_core.py")],
                   env=environment, cwd=ROOT, check=True, capture_output=True, timeout=300)


def test_two_hash_seeds_draw_the_same_core(tmp_path):
    try:
        import klayout.db as db
    except ImportError:
        pytest.fail("the klayout module is missing: the drawings cannot be compared")
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    draw(1, first)
    draw(2, second)
    a, b = db.Layout(), db.Layout()
    a.read(str(first))
    b.read(str(second))
    differing = []
    for index in a.layer_indexes():
        info = a.get_info(index)
        other = b.find_layer(info)
        mine = db.Region(a.top_cell().begin_shapes_rec(index))
        theirs = db.Region(b.top_cell().begin_shapes_rec(other)) if other is not None else db.Region()
        if not (mine ^ theirs).is_empty():
            differing.append(str(info))
    assert not differing, f"layers drawn differently under two hash seeds: {differing}"
