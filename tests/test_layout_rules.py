# ---------------------------------------------------------------------------
# test_layout_rules.py   known layouts for LU.b and wide-metal spacing
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "layout_rules.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import layout_rules  # noqa: E402

ACTIV, PSD, NSD, NSD_BLOCK = (1, 0), (14, 0), (7, 0), (7, 21)
NWELL, PWELL_BLOCK, IND = (31, 0), (46, 21), (27, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPMETAL1, TOPMETAL2 = (126, 0), (134, 0)
ALL_METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]


def write_gds(path, shapes, child=None):
    """Shapes are (layer, x1, y1, x2, y2) in um, and child is (shapes, dx, dy), placed once."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    if child:
        cell = layout.create_cell("child")
        for layer, x1, y1, x2, y2 in child[0]:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(child[1], child[2])))
    layout.write(str(path))
    return str(path)


def run(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, str(path)] + list(options), capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures, result


def counts(tmp_path, shapes, child=None):
    layout, top = layout_rules.load(write_gds(tmp_path / "case.gds", shapes, child))
    return len(layout_rules.lu_b(layout, top)), len(layout_rules.wide_spacing(layout, top))


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
# The N+ square sits at the origin and a tie at x spans its height, so x is
# the distance from the tie to the far side of the square.
N_ACTIVE = (ACTIV, 0, 0, 2, 2)


def tie(x, y=-1.0, width=1.0, height=4.0):
    return [(ACTIV, x, y, x + width, y + height), (PSD, x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)]


@pytest.mark.parametrize("gap, expected", [(19.5, 0), (20.5, 1)])
def test_lu_b_tie_beside(tmp_path, gap, expected):
    assert counts(tmp_path, [N_ACTIVE] + tie(gap))[0] == expected


@pytest.mark.parametrize("offset, expected", [(13.75, 0), (14.55, 1)])
def test_lu_b_tie_diagonal(tmp_path, offset, expected):
    # 19.45 um and 20.58 um corner to corner; a square reach would take both
    assert counts(tmp_path, [N_ACTIVE] + tie(offset, offset, 1, 1))[0] == expected


@pytest.mark.parametrize("order", ["near first", "far first"])
@pytest.mark.parametrize("near, expected", [(19.5, 0), (20.5, 1)])
def test_lu_b_nearest_tie_either_order(tmp_path, order, near, expected):
    near_tie, far_tie = tie(near), tie(-32)
    shapes = near_tie + far_tie if order == "near first" else far_tie + near_tie
    assert counts(tmp_path, [N_ACTIVE] + shapes)[0] == expected


@pytest.mark.parametrize("length, expected", [(19.3, 0), (20.2, 1)])
def test_lu_b_every_part_of_a_long_area(tmp_path, length, expected):
    # the tie sits 0.5 um off one end, so only the far end can be out of reach
    assert counts(tmp_path, [(ACTIV, 0, 0, length, 2)] + tie(-1.5, 0.5, 1, 1))[0] == expected


@pytest.mark.parametrize("inner, expected", [(19.5, 0), (20.5, 1)])
def test_lu_b_guard_ring(tmp_path, inner, expected):
    # N+ centred in a ring drawn as one polygon with a hole, `inner` from its centre
    ring = db.DPolygon(db.DBox(-inner - 1, -inner - 1, inner + 1, inner + 1))
    ring.insert_hole(db.DBox(-inner, -inner, inner, inner))
    layout = db.Layout()
    top = layout.create_cell("top")
    for layer in (ACTIV, PSD):
        top.shapes(layout.layer(*layer)).insert(ring)
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(-1, -1, 1, 1))
    layout.write(str(tmp_path / "ring.gds"))
    layout, top = layout_rules.load(str(tmp_path / "ring.gds"))
    assert len(layout_rules.lu_b(layout, top)) == expected


def test_lu_b_tie_in_subcell(tmp_path):
    assert counts(tmp_path, [N_ACTIVE], child=(tie(0), 19.5, 0))[0] == 0
    assert counts(tmp_path, [N_ACTIVE], child=(tie(0), 20.5, 0))[0] == 1


def test_lu_b_n_active_in_nwell_is_skipped(tmp_path):
    shapes = [N_ACTIVE, (NWELL, -1, -1, 3, 3)] + tie(60)
    assert counts(tmp_path, shapes)[0] == 0


def test_lu_b_n_active_under_pwell_block_is_skipped(tmp_path):
    shapes = [N_ACTIVE, (PWELL_BLOCK, -1, -1, 3, 3)] + tie(60)
    assert counts(tmp_path, shapes)[0] == 0


def test_lu_b_active_under_nsd_block_is_not_n_plus(tmp_path):
    shapes = [N_ACTIVE, (NSD_BLOCK, -1, -1, 3, 3)] + tie(60)
    assert counts(tmp_path, shapes)[0] == 0


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = [N_ACTIVE, (NWELL, 10, -1, 14, 4)] + tie(11) + tie(30)
    assert counts(tmp_path, shapes)[0] == 1


def test_lu_b_nsd_is_no_tie(tmp_path):
    # the nSD square is N+ itself, within 19 um of the tie
    shapes = [N_ACTIVE, (ACTIV, 11, 0.5, 12, 1.5), (NSD, 10.8, 0.3, 12.2, 1.7)] + tie(30)
    assert counts(tmp_path, shapes)[0] == 1


def test_lu_b_without_any_tie_fails(tmp_path):
    path = write_gds(tmp_path / "notie.gds", [N_ACTIVE])
    status, figures, result = run(path)
    assert status == 2 and not figures
    assert "no substrate tie" in result.stderr


# ---------------------------------------------------------------------------
# wide-metal spacing
# ---------------------------------------------------------------------------
def pair(layer, width, space, run, neighbour=0.3, wide_length=None):
    """A wide line along y and a narrow neighbour to its right over `run`."""
    wide_length = wide_length or run + 2
    return [(layer, 0, 0, width, wide_length),
            (layer, width + space, 1, width + space + neighbour, 1 + run)]


NARROW = [
    ("M1.e", METAL1, 0.31, 0.22),
    ("M2.e", METAL2, 0.40, 0.24),
    ("M3.e", METAL3, 0.40, 0.24),
    ("M4.e", METAL4, 0.40, 0.24),
    ("M5.e", METAL5, 0.40, 0.24),
]


@pytest.mark.parametrize("name, layer, width, space", NARROW)
@pytest.mark.parametrize("margin, expected", [(-0.01, 1), (0.01, 0)])
def test_wide_space(tmp_path, name, layer, width, space, margin, expected):
    assert counts(tmp_path, pair(layer, width, space + margin, 1.2))[1] == expected


@pytest.mark.parametrize("name, layer, width, space", NARROW)
@pytest.mark.parametrize("step, expected", [(-0.01, 0), (0.01, 1)])
def test_wide_threshold(tmp_path, name, layer, width, space, step, expected):
    # 0.29 against 0.31 um on Metal1, 0.38 against 0.40 um above
    threshold = 0.30 if layer == METAL1 else 0.39
    assert counts(tmp_path, pair(layer, threshold + step, space - 0.01, 1.2))[1] == expected


@pytest.mark.parametrize("layer", ALL_METALS)
@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_wide_space_run(tmp_path, layer, run, expected):
    assert counts(tmp_path, pair(layer, 0.40, 0.21, run))[1] == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_wide_space_run_of_a_short_wide_line(tmp_path, run, expected):
    shapes = [(METAL2, 0, 0, 0.4, run), (METAL2, 0.63, -5, 0.83, 5)]
    assert counts(tmp_path, shapes)[1] == expected


def test_wide_space_layers_not_swapped(tmp_path):
    # a 0.23 um space is legal on Metal1 and short on Metal2; 0.35 um is wide only on Metal1
    assert counts(tmp_path, pair(METAL1, 0.40, 0.23, 1.2))[1] == 0
    assert counts(tmp_path, pair(METAL2, 0.40, 0.23, 1.2))[1] == 1
    assert counts(tmp_path, pair(METAL1, 0.35, 0.21, 1.2))[1] == 1
    assert counts(tmp_path, pair(METAL2, 0.35, 0.21, 1.2))[1] == 0
    assert counts(tmp_path, pair(TOPMETAL1, 0.40, 0.21, 1.2))[1] == 0


@pytest.mark.parametrize("order", ["tight left", "tight right"])
def test_wide_space_neighbours_either_order(tmp_path, order):
    left, right = (0.23, 0.25) if order == "tight left" else (0.25, 0.23)
    shapes = [(METAL2, 0, 0, 0.4, 3),
              (METAL2, -left - 0.3, 1, -left, 2.2),
              (METAL2, 0.4 + right, 1, 0.4 + right + 0.3, 2.2)]
    layout, top = layout_rules.load(write_gds(tmp_path / "case.gds", shapes))
    found = layout_rules.wide_spacing(layout, top)
    assert len(found) == 1 and "space 0.230 um" in found[0]


def test_two_wide_lines_count_once(tmp_path):
    shapes = [(METAL3, 0, 0, 0.4, 3), (METAL3, 0.63, 0, 1.03, 3)]
    assert counts(tmp_path, shapes)[1] == 1


@pytest.mark.parametrize("layer", ALL_METALS)
@pytest.mark.parametrize("space, expected", [(0.55, 1), (0.65, 0)])
def test_wide_space_ten_microns(tmp_path, layer, space, expected):
    assert counts(tmp_path, pair(layer, 10.5, space, 12))[1] == expected


@pytest.mark.parametrize("layer", ALL_METALS)
@pytest.mark.parametrize("width, run, expected", [(9.9, 12, 0), (10.5, 9.5, 0), (10.5, 10.5, 1)])
def test_wide_space_ten_microns_limits(tmp_path, layer, width, run, expected):
    assert counts(tmp_path, pair(layer, width, 0.55, run))[1] == expected


@pytest.mark.parametrize("space, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_space(tmp_path, space, expected):
    assert counts(tmp_path, pair(TOPMETAL2, 5.5, space, 60, neighbour=2))[1] == expected


@pytest.mark.parametrize("width, run, expected", [(4.9, 60, 0), (5.5, 49, 0), (5.5, 51, 1)])
def test_topmetal2_limits(tmp_path, width, run, expected):
    assert counts(tmp_path, pair(TOPMETAL2, width, 4.9, run, neighbour=2))[1] == expected


def test_topmetal2_inside_inductor_is_skipped(tmp_path):
    shapes = pair(TOPMETAL2, 5.5, 4.9, 60, neighbour=2) + [(IND, -1, -1, 14, 63)]
    assert counts(tmp_path, shapes)[1] == 0


def test_topmetal2_rule_not_on_topmetal1(tmp_path):
    assert counts(tmp_path, pair(TOPMETAL1, 5.5, 4.9, 60, neighbour=2))[1] == 0


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def test_clean_layout_prints_zeros(tmp_path):
    path = write_gds(tmp_path / "amp.gds", [N_ACTIVE] + tie(10) + pair(METAL2, 0.4, 0.25, 1.2))
    status, figures, _ = run(path)
    assert status == 0
    assert figures == {"amp.lu_b_violations": 0, "amp.metal_space_violations": 0}


def test_violations_print_places_and_fail(tmp_path):
    path = write_gds(tmp_path / "amp.gds", [N_ACTIVE] + tie(22.5) + pair(METAL2, 0.4, 0.23, 1.2))
    status, figures, result = run(path)
    assert status == 1
    assert figures == {"amp.lu_b_violations": 1, "amp.metal_space_violations": 1}
    assert "0.000,0.000 .. 2.000,2.000 um" in result.stdout
    assert "M2.e space 0.230 um" in result.stdout


def test_missing_file_fails(tmp_path):
    status, figures, result = run(tmp_path / "absent.gds")
    assert status == 2 and not figures and "no layout" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    status, figures, _ = run(path)
    assert status == 2 and not figures


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", [N_ACTIVE] + tie(10))
    cut = tmp_path / "cut.gds"
    data = open(whole, "rb").read()
    cut.write_bytes(data[:len(data) // 2])
    status, figures, _ = run(cut)
    assert status == 2 and not figures


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "amp.gds", [N_ACTIVE] + tie(10))
    assert run(path, "--top", "top")[0] == 0
    status, figures, result = run(path, "--top", "nocell")
    assert status == 2 and not figures and "nocell" in result.stderr


def test_two_top_cells_need_a_choice(tmp_path):
    layout = db.Layout()
    for name in ("amp", "spare"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    status, figures, result = run(tmp_path / "two.gds")
    assert status == 2 and not figures and "amp spare" in result.stderr
    assert run(tmp_path / "two.gds", "--top", "spare")[0] == 0


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("amp")
    layout.write(str(tmp_path / "empty.gds"))
    status, figures, result = run(tmp_path / "empty.gds")
    assert status == 2 and not figures and "no shapes" in result.stderr


def test_bad_file_among_good_fails(tmp_path):
    good = write_gds(tmp_path / "amp.gds", [N_ACTIVE] + tie(10))
    result = subprocess.run([sys.executable, SCRIPT, good, str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert result.returncode == 2 and "amp.lu_b_violations = 0" in result.stdout
