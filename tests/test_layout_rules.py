import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def write(path, boxes):
    """boxes: (layer pair, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for pair, x1, y1, x2, y2 in boxes:
        index = layout.layer(*pair)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def counts(path):
    layout, top = rules.read_layout(path)
    return rules.lu_b_violations(layout, top), rules.wide_metal_violations(layout, top)


def tie(x, y, contact=True):
    boxes = [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contact:
        boxes.append((rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56))
    return boxes


def nplus(x, y):
    return [(rules.ACTIV, x, y, x + 2, y + 1)]


# LU.B

def test_nplus_within_reach_of_tie_passes(tmp_path):
    path = write(tmp_path / "near.gds", tie(0, 0) + nplus(15, 0))
    assert counts(path) == (0, 0)


def test_nplus_beyond_reach_of_tie_fails(tmp_path):
    path = write(tmp_path / "far.gds", tie(0, 0) + nplus(25, 0))
    assert counts(path) == (1, 0)


def test_partly_beyond_reach_counts(tmp_path):
    # a 10 um long N+ strip from 15 to 25 um: its far end is out of reach
    path = write(tmp_path / "strip.gds", tie(0, 0) + [(rules.ACTIV, 15, 0, 25, 1)])
    assert counts(path) == (1, 0)


def test_tie_without_contact_is_no_tie(tmp_path):
    path = write(tmp_path / "open.gds", tie(0, 0, contact=False) + nplus(5, 0))
    assert counts(path) == (1, 0)


def test_nplus_inside_well_is_not_checked(tmp_path):
    boxes = tie(0, 0) + nplus(40, 0) + [(rules.NWELL, 38, -2, 45, 3)]
    path = write(tmp_path / "well.gds", boxes)
    assert counts(path) == (0, 0)


def test_each_far_area_counts(tmp_path):
    path = write(tmp_path / "two.gds", tie(0, 0) + nplus(30, 0) + nplus(0, 30) + nplus(10, 0))
    assert counts(path) == (2, 0)


# WIDE METAL

def lines(pair, width, run, space, neighbour=0.2):
    """A wide line and a narrow neighbour above it, parallel over the run."""
    return [(pair, 0, 0, run, width), (pair, 0, width + space, run, width + space + neighbour)]


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, space, expected):
    path = write(tmp_path / "m1.gds", lines(rules.METALS["Metal1"], 0.5, 5, space))
    assert counts(path) == (0, expected)


@pytest.mark.parametrize("space, expected", [(0.22, 1), (0.25, 0)])
def test_metal2_wide_space(tmp_path, space, expected):
    path = write(tmp_path / "m2.gds", lines(rules.METALS["Metal2"], 1.0, 5, space))
    assert counts(path) == (0, expected)


def test_short_run_is_not_checked(tmp_path):
    path = write(tmp_path / "short.gds", lines(rules.METALS["Metal2"], 1.0, 0.8, 0.22))
    assert counts(path) == (0, 0)


def test_narrow_lines_are_not_checked(tmp_path):
    path = write(tmp_path / "narrow.gds", lines(rules.METALS["Metal4"], 0.3, 5, 0.22))
    assert counts(path) == (0, 0)


@pytest.mark.parametrize("space, expected", [(0.5, 1), (0.7, 0)])
def test_very_wide_space(tmp_path, space, expected):
    path = write(tmp_path / "m3.gds", lines(rules.METALS["Metal3"], 12, 12, space, neighbour=1))
    assert counts(path) == (0, expected)


@pytest.mark.parametrize("space, expected", [(4.0, 1), (5.5, 0)])
def test_topmetal2_space(tmp_path, space, expected):
    path = write(tmp_path / "tm2.gds", lines(rules.METALS["TopMetal2"], 6, 60, space, neighbour=2))
    assert counts(path) == (0, expected)


def test_two_neighbours_count_twice(tmp_path):
    pair = rules.METALS["Metal5"]
    boxes = lines(pair, 1.0, 5, 0.2) + [(pair, 0, -0.4, 5, -0.2)]
    path = write(tmp_path / "both.gds", boxes)
    assert counts(path) == (0, 2)


# COMMAND

def test_prints_every_block(tmp_path, capsys):
    first = write(tmp_path / "alpha.gds", tie(0, 0) + nplus(25, 0))
    second = write(tmp_path / "beta.gds", lines(rules.METALS["Metal1"], 0.5, 5, 0.21))
    assert rules.main([first, second]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "alpha_lu_b = 1", "alpha_wide_metal = 0", "beta_lu_b = 0", "beta_wide_metal = 1"]


def test_missing_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage not a stream")
    assert rules.main([str(path)]) == 1
