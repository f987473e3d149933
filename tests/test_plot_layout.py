# ---------------------------------------------------------------------------
# test_plot_layout.py   GDS picture: size, aspect and bad inputs
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import plot_layout  # noqa: E402


def gds(tmp_path, boxes, tops=1):
    """Boxes in um on Metal1 (8/0), in the first of `tops` top cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell("top%d" % index) for index in range(tops)]
    metal = layout.layer(8, 0)
    for left, bottom, right, top in boxes:
        cells[0].shapes(metal).insert(db.DBox(left, bottom, right, top))
    for cell in cells[1:]:
        cell.shapes(metal).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "cell.gds")
    layout.write(path)
    return path


def image_size(path):
    image = lay.PixelBuffer.read_png(path)
    return image.width(), image.height()


def test_wide_cell_keeps_its_aspect(tmp_path):
    source = gds(tmp_path, [(0, 0, 40, 10)])
    picture = str(tmp_path / "cell.png")
    plot_layout.main([source, picture, "--width", "400"])
    assert image_size(picture) == (400, 100)


def test_tall_cell_keeps_its_aspect(tmp_path):
    source = gds(tmp_path, [(0, 0, 10, 40)])
    picture = str(tmp_path / "cell.png")
    plot_layout.main([source, picture, "--width", "100"])
    assert image_size(picture) == (100, 400)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_layout.main([str(tmp_path / "none.gds"), str(tmp_path / "cell.png")])
    assert not os.path.exists(str(tmp_path / "cell.png"))


def test_empty_cell_fails(tmp_path):
    source = gds(tmp_path, [])
    with pytest.raises(SystemExit):
        plot_layout.main([source, str(tmp_path / "cell.png")])


def test_two_top_cells_fail(tmp_path):
    source = gds(tmp_path, [(0, 0, 4, 4)], tops=2)
    with pytest.raises(SystemExit):
        plot_layout.main([source, str(tmp_path / "cell.png")])


def test_garbled_gds_fails(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_bytes(b"not a stream file")
    with pytest.raises(SystemExit):
        plot_layout.main([str(source), str(tmp_path / "cell.png")])
