"""Writes benches/spike_stimulus.inc, the sense-line source of the spike block bench.

The source replays VOUT of a whole-regulator load step (benches/loadstep.sp, edges at 1 us and
3.5 us) as a change on 1.2 V: the rising-edge response from 4 us and the falling-edge response from
14 us, each for 600 ns and then returned to 1.2 V over a microsecond.
"""
import argparse
import sys

import numpy as np

from picorail import measure

RECORD_EDGES = (1.0e-6, 3.5e-6)
BENCH_EDGES = (4.0e-6, 14.0e-6)
SPAN = 600e-9
RETURN = 1.0e-6
LEVEL = 1.2


def sample_times(span):
    """0.5 ns steps through the first 40 ns of an edge, 2 ns to 200 ns, then 10 ns."""
    return np.unique(np.concatenate([np.arange(0, 40e-9, 0.5e-9), np.arange(40e-9, 200e-9, 2e-9),
                                     np.arange(200e-9, span + 1e-12, 10e-9)]))


def stimulus_points(time, vout):
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape:
        raise measure.MeasureError("the record needs matching time and VOUT arrays")
    if time[0] > RECORD_EDGES[0] - 100e-9 or time[-1] < RECORD_EDGES[1] + SPAN:
        raise measure.MeasureError("the record does not cover both edges")
    points = [(0.0, LEVEL)]
    offsets = sample_times(SPAN)
    for record_edge, bench_edge in zip(RECORD_EDGES, BENCH_EDGES):
        before = float(np.interp(record_edge, time, vout))
        change = np.interp(record_edge + offsets, time, vout) - before
        points.append((bench_edge, LEVEL))
        points += [(bench_edge + offset, LEVEL + delta) for offset, delta in zip(offsets[1:], change[1:])]
        points.append((bench_edge + SPAN + RETURN, LEVEL))
    return points


def format_source(points, source_line):
    lines = [f"* written by benches/spike_stimulus.py from {source_line}", "Vsense sense_src 0 dc 1.2 ac 1 pwl("]
    for index in range(0, len(points), 4):
        chunk = " ".join(f"{t:.4e} {v:.6f}" for t, v in points[index:index + 4])
        lines.append(f"+ {chunk}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/spike_stimulus.py")
    parser.add_argument("record", help="loadstep.dat of a loadstep run, VOUT in its first pair of columns")
    parser.add_argument("--run", required=True, help="the run that made the record, for the header")
    args = parser.parse_args(argv)
    try:
        data = np.loadtxt(args.record, ndmin=2)
        if data.shape[1] < 2 or not np.all(np.isfinite(data)):
            raise measure.MeasureError(f"{args.record} is not a wrdata record")
        sys.stdout.write(format_source(stimulus_points(data[:, 0], data[:, 1]), args.run))
    except (OSError, ValueError, measure.MeasureError) as error:
        print(f"spike_stimulus: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
