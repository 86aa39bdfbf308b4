import shutil
from pathlib import Path

import pytest

from picorail import measure, plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def startup_runs(rundir, record="startup.dat"):
    for order, _ in plots.ORDERS:
        folder = plots.run_folder(rundir, "startup", "tt", f"_aux_first_{order}")
        folder.mkdir(parents=True)
        shutil.copy(CASES / record, folder / "startup.dat")
        shutil.copy(CASES / "cells.spice", folder / "cells.spice")


def test_synthetic_startup_makes_a_png(tmp_path):
    startup_runs(tmp_path)
    curves, netlist = plots.read_startup(tmp_path)
    assert netlist == "extracted"
    time, (vout, vin, vaux) = curves[1]
    assert time[-1] == pytest.approx(75e-6)
    assert vout[-1] == pytest.approx(1.2)

    picture = tmp_path / "plot_startup.png"
    plots.draw_startup(curves, netlist, picture)
    data = picture.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < len(data) < 80_000


def test_garbled_record_names_its_file(tmp_path):
    startup_runs(tmp_path, "startup_garbled.dat")
    with pytest.raises(measure.MeasureError, match="startup.dat"):
        plots.read_startup(tmp_path)


def test_missing_record_names_its_file(tmp_path):
    startup_runs(tmp_path)
    missing = plots.run_folder(tmp_path, "startup", "tt", "_aux_first_1") / "startup.dat"
    missing.unlink()
    with pytest.raises(plots.PlotError, match=str(missing)):
        plots.read_startup(tmp_path)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_empty_record_fails(tmp_path):
    startup_runs(tmp_path)
    (plots.run_folder(tmp_path, "startup", "tt", "_aux_first_0") / "startup.dat").write_text("")
    with pytest.raises(measure.MeasureError, match="startup.dat"):
        plots.read_startup(tmp_path)


def test_schematic_core_is_named(tmp_path):
    startup_runs(tmp_path)
    cells = plots.run_folder(tmp_path, "startup", "tt", "_aux_first_0") / "cells.spice"
    cells.write_text(cells.read_text().replace("* svsa, extracted by the project\n", ""))
    _, netlist = plots.read_startup(tmp_path)
    assert netlist == "mixed netlists: extracted except svsa (schematic); extracted"


def test_main_fails_on_missing_runs_and_writes_nothing(tmp_path, capsys):
    startup_runs(tmp_path / "runs")
    assert plots.main([str(tmp_path / "doc"), str(tmp_path / "runs")]) == 1
    assert "loadstep.dat is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
