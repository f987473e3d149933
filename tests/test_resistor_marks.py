# ---------------------------------------------------------------------------
# test_resistor_marks.py   EXTBlock and nSD over resistors, bad GDS fails
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import resistor_marks  # noqa: E402


def box(cell, layout, layer, left, bottom, right, top):
    """Box in um."""
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def resistor(layout, name, x_offset=0.0):
    """Body 2 x 20 um with 0.43 um poly heads, pSD 0.18 um around the poly."""
    cell = layout.create_cell(name)
    box(cell, layout, resistor_marks.POLYRES, x_offset, 0, x_offset + 2, 20)
    box(cell, layout, resistor_marks.GATPOLY, x_offset, -0.43, x_offset + 2, 0)
    box(cell, layout, resistor_marks.GATPOLY, x_offset, 20, x_offset + 2, 20.43)
    box(cell, layout, resistor_marks.PSD, x_offset - 0.18, -0.61, x_offset + 2.18, 20.61)
    return cell


def write(tmp_path, layout):
    path = str(tmp_path / "source.gds")
    layout.write(path)
    return path


def region(layout, cell_name, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(cell_name).shapes(index)).merged()


def test_marks_known_boxes(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for index, name in enumerate(["rppd_A1", "rhigh_B2"]):
        cell = resistor(layout, name)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 10000, 0)))
    plain = layout.create_cell("plain")
    box(plain, layout, resistor_marks.GATPOLY, 0, 0, 0.45, 5)
    top.insert(db.CellInstArray(plain.cell_index(), db.Trans(30000, 0)))
    output = str(tmp_path / "marked.gds")

    assert resistor_marks.main([write(tmp_path, layout), output]) == 0

    marked = db.Layout()
    marked.read(output)
    extblock = region(marked, "rppd_A1", resistor_marks.EXTBLOCK)
    assert extblock.count() == 1
    assert extblock.bbox() == db.Box(-180, -610, 2180, 20610)
    assert region(marked, "rhigh_B2", resistor_marks.EXTBLOCK).bbox() == db.Box(-180, -610, 2180, 20610)
    assert region(marked, "rppd_A1", resistor_marks.NSD).is_empty()
    nsd = region(marked, "rhigh_B2", resistor_marks.NSD)
    assert (nsd ^ region(marked, "rhigh_B2", resistor_marks.PSD)).is_empty()
    assert region(marked, "plain", resistor_marks.EXTBLOCK).is_empty()
    assert region(marked, "top", resistor_marks.EXTBLOCK).is_empty()


def test_close_bodies_share_one_mark(tmp_path):
    # 0.5 um apart, so the two 0.18 um marks leave 0.14 um, under EXTB.b
    layout = db.Layout()
    layout.dbu = 0.001
    cell = resistor(layout, "rppd_pair")
    box(cell, layout, resistor_marks.POLYRES, 2.5, 0, 4.5, 20)
    output = str(tmp_path / "marked.gds")

    assert resistor_marks.main([write(tmp_path, layout), output]) == 0

    marked = db.Layout()
    marked.read(output)
    extblock = region(marked, "rppd_pair", resistor_marks.EXTBLOCK)
    assert extblock.count() == 1
    assert extblock.bbox() == db.Box(-180, -610, 4680, 20610)


def test_rhigh_beside_diffusion_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = resistor(layout, "rhigh_ring")
    box(cell, layout, resistor_marks.PSD, -1.0, -1.0, 3.0, 21.0)
    box(cell, layout, resistor_marks.ACTIV, -0.9, -0.9, -0.6, 20.9)

    assert resistor_marks.main([write(tmp_path, layout), str(tmp_path / "marked.gds")]) == 1
    assert not (tmp_path / "marked.gds").exists()


def test_missing_file_fails(tmp_path):
    assert resistor_marks.main([str(tmp_path / "none.gds"), str(tmp_path / "marked.gds")]) == 1
    assert not (tmp_path / "marked.gds").exists()


def test_garbled_file_fails(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)

    assert resistor_marks.main([str(source), str(tmp_path / "marked.gds")]) == 1
    assert not (tmp_path / "marked.gds").exists()


def test_flatten_keeps_the_marks_in_one_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for index, name in enumerate(["rppd_A1", "rhigh_B2"]):
        cell = resistor(layout, name)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 10000, 0)))
    output = str(tmp_path / "marked.gds")

    assert resistor_marks.main([write(tmp_path, layout), output, "--flatten"]) == 0

    marked = db.Layout()
    marked.read(output)
    assert [cell.name for cell in marked.each_cell()] == ["top"]
    assert region(marked, "top", resistor_marks.EXTBLOCK).count() == 2
    nsd = region(marked, "top", resistor_marks.NSD)
    assert nsd.bbox() == db.Box(9820, -610, 12180, 20610)


def test_flatten_of_two_top_cells_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    resistor(layout, "rppd_A1")
    resistor(layout, "rhigh_B2")

    assert resistor_marks.main([write(tmp_path, layout), str(tmp_path / "marked.gds"), "--flatten"]) == 1
    assert not (tmp_path / "marked.gds").exists()
