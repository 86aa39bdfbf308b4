"""Post-processing run by signoff after a bench deck: reads what the deck wrote in SIGNOFF_DIR."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


from picorail import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def loop(args):
    frequency, (v_driver, i_probe) = measure.read_wrdata(run_folder() / args.data, 2)
    gain = measure.loop_gain(v_driver, i_probe)
    margin, unity = measure.phase_margin(frequency, gain)
    low = measure.gain_at(frequency, gain, 10.0)
    print(f"pm_deg = {margin:.3f}")
    print(f"unity_mhz = {unity / 1e6:.4f}")
    print(f"gain_10hz_db = {20 * math.log10(abs(low)):.3f}")
    print(f"loop_sign = {1 if low.real > 0 else -1}")


def loadstep(args):
    time, (vout, gate, gp, gn, vaux) = measure.read_wrdata(run_folder() / args.data, 5)
    figures = measure.load_step(time, vout, args.rise, args.fall)
    figures["gate_lift_ns"] = 1e9 * measure.first_move(time, gate, args.rise, args.fall, 0.02, 1)
    figures["gate_drop_ns"] = 1e9 * measure.first_move(time, gate, args.fall, time[-1], 0.02, -1)
    figures["gp_room_v"] = float(np.min(vaux - gp))
    figures["gn_min_v"] = float(np.min(gn))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


def loadtrain(args):
    time, (vout, reset) = measure.read_wrdata(run_folder() / args.data, 2)
    figures = measure.load_train(time, vout, args.light, args.heavy, args.start, args.period,
                                 args.width, args.count)
    figures["reset_asserted_ns"] = 1e9 * measure.time_above(time, reset, args.reset_level)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def modes(args):
    time, (vout, reset) = measure.read_wrdata(run_folder() / args.data, 2)
    for name, start, stop in args.wake:
        figures = measure.wake(time, vout, float(start), float(stop))
        print(f"wake_us_{name} = {1e6 * figures['wake_s']:.3f}")
        print(f"wake_peak_v_{name} = {figures['peak_v']:.4f}")
    releases = measure.falling_edges(time, reset, args.reset_level)
    if releases.size == 0:
        raise measure.MeasureError("the internal reset never releases")
    levels = np.interp(releases, time, vout)
    for at, level in zip(releases, levels):
        print(f"reset released at {1e6 * at:.3f} us with VOUT at {level:.4f} V")
    print(f"release_vout_min_v = {float(np.min(levels)):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m picorail.post")
    commands = parser.add_subparsers(dest="command", required=True)
    loop_parser = commands.add_parser("loop")
    loop_parser.add_argument("--data", default="loop.dat")
    loop_parser.set_defaults(handler=loop)
    step_parser = commands.add_parser("loadstep")
    step_parser.add_argument("--data", default="loadstep.dat")
    step_parser.add_argument("--rise", type=float, required=True, help="start of the rising load edge, s")
    step_parser.add_argument("--fall", type=float, required=True, help="start of the falling load edge, s")
    step_parser.set_defaults(handler=loadstep)
    train_parser = commands.add_parser("loadtrain")
    train_parser.add_argument("--data", default="loadtrain.dat")
    train_parser.add_argument("--light", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                              help="quiet light-load window before the train, s")
    train_parser.add_argument("--heavy", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                              help="quiet heavy-load window before the train, s")
    train_parser.add_argument("--start", type=float, required=True, help="start of the first rising edge, s")
    train_parser.add_argument("--period", type=float, required=True, help="rising edge to rising edge, s")
    train_parser.add_argument("--width", type=float, required=True, help="rising edge to falling edge, s")
    train_parser.add_argument("--count", type=int, required=True, help="rising edges in the train")
    train_parser.add_argument("--reset-level", type=float, default=1.0,
                              help="level above which the internal reset line counts as asserted, V")
    train_parser.set_defaults(handler=loadtrain)
    modes_parser = commands.add_parser("modes")
    modes_parser.add_argument("--data", default="modes.dat")
    modes_parser.add_argument("--wake", nargs=3, action="append", required=True, metavar=("NAME", "FROM", "TO"),
                              help="en rising at FROM, VOUT settled by TO, s; figures named by NAME")
    modes_parser.add_argument("--reset-level", type=float, default=1.0,
                              help="level at which the internal reset line counts as released, V")
    modes_parser.set_defaults(handler=modes)
    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except measure.MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
