"""The pin map's labels: the top cell's alone, and those along the top edge turned."""

import importlib.util
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot", ROOT / "layout" / "plot.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def small_macro():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    block = layout.create_cell("block")
    metal = layout.layer(134, 0)
    label = layout.layer(134, 25)
    top.shapes(metal).insert(db.DBox(0, 0, 100, 50))
    top.shapes(label).insert(db.DText("vin", 10.0, 10.0))
    top.shapes(label).insert(db.DText("trim_load", 50.0, 48.0))
    block.shapes(label).insert(db.DText("inner", 5.0, 5.0))
    top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(20.0, 20.0)))
    return layout, top, block, label


def texts(cell, index):
    return {shape.text_string: shape.text_rot for shape in cell.shapes(index).each() if shape.is_text()}


def test_child_labels_go_and_top_edge_labels_turn():
    layout, top, block, label = small_macro()
    plot.drop_child_labels(layout)
    assert texts(block, label) == {}
    assert texts(top, label) == {"vin": 0, "trim_load": 3}


def test_missing_layout_fails(tmp_path, capsys):
    assert plot.main([str(tmp_path / "none.gds"), str(tmp_path / "out.png"), "--pins"]) == 1
    assert "no layout" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
