import argparse
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("render", Path(__file__).parent.parent / "layout" / "render.py")
render = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(render)

METAL1 = (68, 20)


def write_cell(path, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("unit")
    if boundary:
        cell.shapes(layout.layer(*render.BOUNDARY)).insert(db.DBox(0, 0, 3.0, 4.0))
    # a marker near the bottom left corner, so that a flip or a shift shows
    cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0.1, 0.1, 0.5, 0.5))
    layout.write(str(path))
    return path


def markers(layout, top):
    region = db.Region(top.begin_shapes_rec(layout.find_layer(*METAL1)))
    boxes = [polygon.bbox() for polygon in region.each()]
    return sorted((round(box.left * layout.dbu, 3), round(box.bottom * layout.dbu, 3),
                   round(box.right * layout.dbu, 3), round(box.top * layout.dbu, 3))
                  for box in boxes)


def test_pitch_from_boundary(tmp_path):
    layout = db.Layout()
    layout.read(str(write_cell(tmp_path / "unit.gds")))
    assert render.pitch(layout, layout.top_cell()) == pytest.approx((3.0, 4.0))


def test_tile_mirrors_every_second_row(tmp_path):
    layout, top = render.tiled(str(write_cell(tmp_path / "unit.gds")), 2, 2)
    left = 3.0 + render.GAP_UM
    assert markers(layout, top) == sorted([
        (0.1, 0.1, 0.5, 0.5),
        (left + 0.1, 0.1, left + 0.5, 0.5),
        (left + 3.1, 0.1, left + 3.5, 0.5),
        (left + 0.1, 7.5, left + 0.5, 7.9),
        (left + 3.1, 7.5, left + 3.5, 7.9),
    ])


def test_tile_without_boundary_fails(tmp_path):
    with pytest.raises(ValueError, match="no boundary"):
        render.tiled(str(write_cell(tmp_path / "unit.gds", boundary=False)), 2, 2)


@pytest.mark.parametrize("text", ["2by2", "0x2", "2x", "x2", "-1x2"])
def test_garbled_tile_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        render.tile_size(text)


def test_tile_size():
    assert render.tile_size("3x2") == (3, 2)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit):
        render.main([str(tmp_path / "none.gds"), str(tmp_path / "out.png")])


def test_writes_picture(tmp_path):
    png = tmp_path / "out.png"
    render.main([str(write_cell(tmp_path / "unit.gds")), str(png), "--tile", "2x2", "--width", "200"])
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
