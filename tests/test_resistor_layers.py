import importlib.util
import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("resistor_layers", ROOT / "layout" / "resistor_layers.py")
resistor_layers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(resistor_layers)


def write(path, placements):
    """placements: (cell name, has poly, x offset in um) placed in the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    poly = layout.layer(*resistor_layers.GATPOLY)
    for name, with_poly, x in placements:
        cell = layout.cell(name) if layout.has_cell(name) else layout.create_cell(name)
        if with_poly and cell.shapes(poly).is_empty():
            cell.shapes(poly).insert(db.DBox(0, 0, 0.5, 20))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    layout.write(str(path))
    return str(path)


def top_region(path, pair):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().shapes(index))


def test_rppd_gets_extblock_only(tmp_path):
    path = write(tmp_path / "r.gds", [("rppd_A1", True, 10)])
    assert resistor_layers.main([path]) == 0
    extblock = top_region(path, resistor_layers.EXTBLOCK)
    assert [p.bbox() for p in extblock.each()] == [db.Box(9820, -180, 10680, 20180)]
    assert top_region(path, resistor_layers.NSD).is_empty()


def test_rhigh_gets_both_and_transistors_none(tmp_path):
    path = write(tmp_path / "r.gds", [("rhigh_B2", True, 0), ("sg13_hv_nmos_C3", True, 30)])
    assert resistor_layers.main([path]) == 0
    assert top_region(path, resistor_layers.EXTBLOCK).count() == 1
    assert top_region(path, resistor_layers.NSD).count() == 1
    assert top_region(path, resistor_layers.EXTBLOCK).bbox().right < 1000


def test_segments_at_one_micron_pitch_are_joined(tmp_path):
    path = write(tmp_path / "r.gds", [("rppd_D4", True, 0), ("rppd_D4", True, 1), ("rppd_D4", True, 2)])
    assert resistor_layers.main([path]) == 0
    extblock = top_region(path, resistor_layers.EXTBLOCK)
    assert extblock.count() == 1
    assert extblock.bbox() == db.Box(-180, -180, 2680, 20180)


def test_distant_resistors_stay_apart(tmp_path):
    path = write(tmp_path / "r.gds", [("rppd_E5", True, 0), ("rppd_E5", True, 5)])
    assert resistor_layers.main([path]) == 0
    assert top_region(path, resistor_layers.EXTBLOCK).count() == 2


def test_resistor_without_poly_fails(tmp_path):
    path = write(tmp_path / "r.gds", [("rppd_F6", False, 0)])
    assert resistor_layers.main([path]) == 1


def test_missing_layout_fails(tmp_path):
    assert resistor_layers.main([str(tmp_path / "none.gds")]) == 1
