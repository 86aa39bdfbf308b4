import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from picorail import measure

CORNERS = ("tt", "slow_cold", "fast_hot")
LOADS = (("100u", "0.1 mA"), ("20m", "20 mA"))
ORDERS = ((0, "VIN first"), (1, "VAUX first"))
BLOCKS = ("bias", "ea", "svsa", "pushpull", "pass", "comp", "clamp", "divider")
EDGES = (1.0e-6, 3.5e-6)  # as on the loadstep bench's post line
WINDOW = (-100e-9, 700e-9)  # around each edge
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# RUN FOLDERS
# signoff sim --out DIR puts each run in DIR/spec/BENCH/CORNER, with _NAME_VALUE added for every
# condition of the row, so the make target gives each bench and corner its own DIR
def run_folder(rundir, bench, corner, point=""):
    return Path(rundir) / f"{bench}_{corner}" / "spec" / bench / f"{corner}{point}"


def netlist_of(folder):
    path = folder / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror or error}") from None
    for cell in BLOCKS:
        if f".subckt {cell} " not in text:
            raise PlotError(f"{path} holds no subcircuit {cell}")
    schematic = [cell for cell in BLOCKS if f"* {cell}, extracted" not in text]
    if not schematic:
        return "extracted"
    if len(schematic) == len(BLOCKS):
        return "schematic"
    return f"extracted except {', '.join(schematic)} (schematic)"


def netlist_words(labels):
    labels = list(dict.fromkeys(labels))
    return labels[0] if len(labels) == 1 else "mixed netlists: " + "; ".join(labels)


def read_record(path, columns):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    x, values = measure.read_wrdata(path, columns)
    if x.size < 2:
        raise PlotError(f"{path} holds a single point, not a waveform")
    return x, values


def covering(path, time, start, stop):
    if time[0] > start or time[-1] < stop:
        raise PlotError(f"{path} runs from {time[0] * 1e6:.3g} to {time[-1] * 1e6:.3g} us, "
                        f"short of {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    if np.count_nonzero((time >= start) & (time <= stop)) < 10:
        raise PlotError(f"{path} has fewer than 10 points between {start * 1e6:.3g} and {stop * 1e6:.3g} us")


# READING
def read_load_transient(rundir):
    curves, netlists = {}, []
    for corner in CORNERS:
        folder = run_folder(rundir, "loadstep", corner)
        path = folder / "loadstep.dat"
        time, (vout, *_) = read_record(path, 5)
        for edge in EDGES:
            covering(path, time, edge + WINDOW[0], edge + WINDOW[1])
        try:
            figures = measure.load_step(time, vout, *EDGES)
        except measure.MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        curves[corner] = (time, vout, figures)
        netlists.append(netlist_of(folder))
    return curves, netlist_words(netlists)


def read_loop(rundir):
    curves, netlists = {}, []
    for load, _ in LOADS:
        folder = run_folder(rundir, "loop", "tt", f"_iload_{load}")
        path = folder / "loop.dat"
        frequency, (v_driver, i_probe) = read_record(path, 2)
        if not np.iscomplexobj(v_driver):
            raise PlotError(f"{path} holds real columns, and an ac run writes complex ones")
        gain = measure.loop_gain(v_driver, i_probe)
        try:
            margin, unity = measure.phase_margin(frequency, gain)
        except measure.MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        curves[load] = (frequency, gain, margin, unity)
        netlists.append(netlist_of(folder))
    return curves, netlist_words(netlists)


def read_startup(rundir):
    curves, netlists = {}, []
    for order, _ in ORDERS:
        folder = run_folder(rundir, "startup", "tt", f"_aux_first_{order}")
        path = folder / "startup.dat"
        time, rails = read_record(path, 3)
        curves[order] = (time, rails)
        netlists.append(netlist_of(folder))
    return curves, netlist_words(netlists)


# DRAWING
def new_figure(columns=1, rows=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    for axis in np.atleast_1d(axes).flat:
        axis.grid(True, linewidth=0.5, alpha=0.6)
        axis.tick_params(labelsize=8)
    return figure, axes


def finish(figure, source, path):
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_load_transient(curves, netlist, path):
    figure, (rise, fall) = new_figure(2, sharey=True)
    for corner, (time, vout, figures) in curves.items():
        for axis, edge, words in ((rise, EDGES[0], f"droop {figures['droop_mv']:.1f} mV"),
                                  (fall, EDGES[1], f"overshoot {figures['overshoot_mv']:.1f} mV")):
            chosen = (time >= edge + WINDOW[0]) & (time <= edge + WINDOW[1])
            axis.plot(1e9 * (time[chosen] - edge), vout[chosen], color=COLOURS.get(corner),
                      linewidth=1, label=f"{corner}, {words}")
    rise.set_title("0.1 to 20 mA in 100 ns, edge at 1.0 us", fontsize=9)
    fall.set_title("20 to 0.1 mA in 100 ns, edge at 3.5 us", fontsize=9)
    rise.set_ylabel("VOUT (V)", fontsize=9)
    for axis in (rise, fall):
        axis.set_xlabel("time from edge start (ns)", fontsize=9)
        axis.set_xlim(1e9 * WINDOW[0], 1e9 * WINDOW[1])
        axis.set_xticks(range(0, int(1e9 * WINDOW[1]) + 1, 200))
        axis.legend(fontsize=7, loc="lower right" if axis is rise else "upper right")
    finish(figure, f"signoff sim loadstep --corner {', '.join(curves)}; 50 pF; {netlist}", path)


def draw_loop(curves, netlist, path):
    figure, (magnitude, phase) = new_figure(1, 2, sharex=True)
    for (load, words), colour in zip(LOADS, ("tab:blue", "tab:red")):
        frequency, gain, margin, unity = curves[load]
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        label = f"{words}: unity {unity / 1e6:.2f} MHz, phase margin {margin:.1f} deg"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linewidth=1, label=label)
        phase.semilogx(frequency, degrees, color=colour, linewidth=1)
        magnitude.plot([unity], [0.0], "o", color=colour, markersize=4)
        at_unity = np.interp(math.log(unity), np.log(frequency), degrees)
        phase.plot([unity], [at_unity], "o", color=colour, markersize=4)
    magnitude.axhline(0.0, color="0.4", linewidth=0.8)
    phase.axhline(-180.0, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)", fontsize=9)
    phase.set_ylabel("phase (deg)", fontsize=9)
    phase.set_xlabel("frequency (Hz)", fontsize=9)
    magnitude.legend(fontsize=7, loc="lower left")
    finish(figure, f"signoff sim loop --corner tt, iload 100u and 20m, 50 pF; {netlist}", path)


def draw_startup(curves, netlist, path):
    figure, axes = new_figure(2, sharey=True)
    for axis, (order, words) in zip(axes, ORDERS):
        time, (vout, vin, vaux) = curves[order]
        micro = 1e6 * time
        axis.plot(micro, vaux, color="tab:orange", linewidth=1, label="VAUX")
        axis.plot(micro, vin, color="tab:green", linewidth=1, label="VIN")
        axis.plot(micro, vout, color="tab:blue", linewidth=1.2,
                  label=f"VOUT, {vout[-1]:.4f} V at {micro[-1]:.0f} us")
        axis.set_title(f"{words}, 10 us ramps, 0.1 mA", fontsize=9)
        axis.set_xlabel("time (us)", fontsize=9)
        axis.legend(fontsize=7, loc="center right", bbox_to_anchor=(1.0, 0.68))
    axes[0].set_ylabel("voltage (V)", fontsize=9)
    finish(figure, f"signoff sim startup --corner tt, aux_first 0 and 1; {netlist}", path)


PLOTS = (
    ("plot_load_transient.png", read_load_transient, draw_load_transient),
    ("plot_loop.png", read_loop, draw_loop),
    ("plot_startup.png", read_startup, draw_startup),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m picorail.plots")
    parser.add_argument("outdir", help="folder for the PNG files")
    parser.add_argument("rundir", help="folder holding one signoff sim --out folder per bench and corner")
    args = parser.parse_args(argv)
    outdir = Path(args.outdir)

    # every record is read before any PNG is written, so a bad run leaves the old pictures alone
    try:
        found = [(name, draw, *read(args.rundir)) for name, read, draw in PLOTS]
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    outdir.mkdir(parents=True, exist_ok=True)
    for name, draw, curves, netlist in found:
        path = outdir / name
        draw(curves, netlist, path)
        print(f"plots: {path} ({netlist})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
