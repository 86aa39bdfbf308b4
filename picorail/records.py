"""Long records on the model: trim yield, the code table over temperature, noise and PSR spectra."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

from picorail import model, trim

CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURES = {"cold": -20, "tt": 27, "hot": 110}
YIELD_DRAWS = 100000
YIELD_SEED = 7
SPOT_FREQUENCIES = (100.0, 1e3, 1e4, 1e5, 1e6)
PERCENTILES = (50, 90, 99, 99.9)


class RecordError(RuntimeError):
    pass


# READING
def load_record(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not a model record: {error}") from None
    for key in ("corner", "temp", "figures", "noise", "transfer", "codes", "spread"):
        if key not in record:
            raise RecordError(f"{path} has no {key}")
    return record


def single_record(run):
    """The model record of a signoff sim run of the model bench at one corner and condition."""
    found = sorted(Path(run).glob("spec/model/*/model.json"))
    if len(found) != 1:
        raise RecordError(f"{run} holds {len(found)} model records, expected one")
    return found[0]


def array(record, *keys):
    value = record
    for key in keys:
        try:
            value = value[key]
        except (KeyError, TypeError):
            raise RecordError(f"the record of {record.get('corner', '?')} has no {'.'.join(keys)}") from None
    out = np.asarray(value, dtype=float)
    if out.size == 0 or not np.all(np.isfinite(out)):
        raise RecordError(f"{'.'.join(keys)} is empty or not finite")
    return out


SAMPLE_LINE = re.compile(r"^\s*vout_code8_v\s*=\s*(\S+)\s*$", re.MULTILINE)


def sample_vouts(folder):
    """VOUT at code 8 of every trim-bench sample under a signoff sim folder, one per sample."""
    values = []
    logs = sorted(Path(folder).rglob("command.log"))
    if not logs:
        raise RecordError(f"no trim-bench runs under {folder}")
    for path in logs:
        found = SAMPLE_LINE.findall(path.read_text())
        if len(found) != 1:
            raise RecordError(f"{path}: vout_code8_v printed {len(found)} times")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise RecordError(f"{path}: vout_code8_v is not a number: {found[0]}") from None
    return np.array(values)


# FIGURES
def sigma_interval(values, confidence=0.95):
    """Sample standard deviation and its two-sided confidence interval for a normal population."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise RecordError("a spread needs at least three samples")
    freedom = values.size - 1
    sigma = float(np.std(values, ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / stats.chi2.ppf(tail, freedom))
    return sigma, low, high


def code_table(vout):
    """Step of every code over its neighbour below, in % of code 16, and whether VOUT rises throughout."""
    vout = np.asarray(vout, dtype=float)
    if vout.shape != (trim.CODES,):
        raise RecordError(f"expected {trim.CODES} codes, got {vout.shape}")
    steps = np.diff(vout) / vout[16] * 100
    return steps, bool(np.all(steps > 0))


def spot(frequency, values, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise RecordError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), np.asarray(values, dtype=float)))


def frequency_text(frequency):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def trim_yield(record, draws=YIELD_DRAWS, seed=YIELD_SEED):
    spread = model.Draw(float(array(record, "spread", "offset_sigma_v")), array(record, "spread", "resistance"),
                        array(record, "spread", "sigma"), array(record, "spread", "tap_units").astype(int))
    codes = tuple(int(code) for code in array(record, "spread", "trim_codes"))
    return model.draw_errors(array(record, "codes", "vout_trim"), array(record, "codes", "check"),
                             array(record, "codes", "ratio_trim"), array(record, "codes", "ratio"),
                             spread, codes, draws, seed)


# REPORT
def write_report(folder, out, commands):
    folder = Path(folder)
    records = {corner: load_record(single_record(folder / f"model_{corner}")) for corner in CORNERS}
    codes = {name: load_record(single_record(folder / f"model_codes_{name}")) for name in ("cold", "hot")}
    codes["tt"] = records["tt"]
    for name, record in codes.items():
        if not math.isclose(record["temp"], TEMPERATURES[name]):
            raise RecordError(f"the {name} code record ran at {record['temp']} C")

    lines = ["# Long records on the model", "",
             "Generated by picorail/records.py from the runs below (`make records`); do not edit.", "",
             "Runs:", ""]
    lines += [f"- `{command}`" for command in commands] + [""]

    # yield
    lines += ["## Trim yield", "",
              f"{YIELD_DRAWS} draws of EA offset and string mismatch at each corner (seed {YIELD_SEED}), trimmed "
              "by the trim procedure at 27 C, 1.55 V and 1 mA, judged at the corner's VIN at 0.1 and 20 mA and "
              "every VAUX.", "",
              "| corner | offset sigma (mV) | within 0.5% after trim | worst after trim (%) | untrimmed "
              + " | ".join(f"p{p:g} (%)" for p in PERCENTILES) + " |",
              "|---|---|---|---|" + "---|" * len(PERCENTILES)]
    histograms = {}
    for corner, record in records.items():
        trimmed, untrimmed = trim_yield(record)
        histograms[corner] = (trimmed, untrimmed)
        percentiles = np.percentile(untrimmed, PERCENTILES)
        lines.append(f"| {corner} | {record['spread']['offset_sigma_v'] * 1e3:.3f} | "
                     f"{model.yield_pct(trimmed):.3f}% | {np.max(trimmed):.3f} | "
                     + " | ".join(f"{value:.3f}" for value in percentiles) + " |")
    lines.append("")

    # codes over temperature
    lines += ["## Trim transfer over temperature", "",
              "VOUT at every code at tt, VIN 1.55 V, VAUX 3.3 V and 20 mA, from the model's tap ratios and "
              "EA input error at each temperature.", "",
              "| code | -20 C (V) | 27 C (V) | 110 C (V) |", "|---|---|---|---|"]
    tables = {name: array(codes[name], "codes", "vout") for name in ("cold", "tt", "hot")}
    for code in range(trim.CODES):
        lines.append(f"| {code} | " + " | ".join(f"{tables[name][code]:.5f}" for name in ("cold", "tt", "hot")) + " |")
    lines += ["", "| temperature | smallest step (%) | largest step (%) | rising at every code |", "|---|---|---|---|"]
    for name in ("cold", "tt", "hot"):
        steps, rising = code_table(tables[name])
        lines.append(f"| {TEMPERATURES[name]} C | {np.min(steps):.4f} | {np.max(steps):.4f} | {'yes' if rising else 'no'} |")
    lines.append("")

    # spectra
    cores = {record.get("core", "unknown netlist") for record in records.values()}
    lines += ["## Output noise and PSR", "",
              f"Transistor spectra of the whole regulator ({', '.join(sorted(cores))}), and the model's, at 20 mA "
              "and the corner's own VIN.", "",
              "| corner | quantity | " + " | ".join(frequency_text(f) for f in SPOT_FREQUENCIES) + " |",
              "|---|---|" + "---|" * len(SPOT_FREQUENCIES)]
    for corner, record in records.items():
        frequency = array(record, "noise", "frequency")
        for label, key in (("noise, transistors (nV/rtHz)", "transistors_v2"), ("noise, model (nV/rtHz)", "model_v2")):
            density = np.sqrt(array(record, "noise", key)) * 1e9
            lines.append(f"| {corner} | {label} | " + " | ".join(
                f"{spot(frequency, density, f):.1f}" for f in SPOT_FREQUENCIES) + " |")
        frequency = array(record, "transfer", "frequency")
        for label, key in (("PSR, transistors (dB)", "psr_transistors_db"), ("PSR, model (dB)", "psr_model_db")):
            lines.append(f"| {corner} | {label} | " + " | ".join(
                f"{spot(frequency, array(record, 'transfer', key), f):.1f}" for f in SPOT_FREQUENCIES) + " |")
    lines.append("")

    # offset spread against the trim bench
    samples = sample_vouts(folder / "trim_samples")
    sigma, low, high = sigma_interval(samples)
    predicted = float(array(records["tt"], "codes", "sigma_v")[8])
    inside = low <= predicted <= high
    lines += ["## Offset spread against the trim bench", "",
              f"VOUT at code 8 in {samples.size} mismatch samples of the trim bench at tt has a sigma of "
              f"{sigma * 1e3:.3f} mV (95% interval {low * 1e3:.3f} to {high * 1e3:.3f} mV). The model's sigma at "
              f"code 8 from the kit's mismatch coefficients is {predicted * 1e3:.3f} mV, "
              + ("inside the interval." if inside else "outside the interval, so the model's spread is not confirmed."),
              ""]

    out = Path(out)
    out.write_text("\n".join(lines))
    return records, tables, histograms, inside


def plot(records, tables, histograms, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    colours = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
    core = ", ".join(sorted({record.get("core", "unknown netlist") for record in records.values()}))

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, record in records.items():
        frequency = array(record, "noise", "frequency")
        axes.loglog(frequency, np.sqrt(array(record, "noise", "transistors_v2")) * 1e9, color=colours[corner],
                    label=f"{corner}, transistors")
        axes.loglog(frequency, np.sqrt(array(record, "noise", "model_v2")) * 1e9, color=colours[corner],
                    linestyle="--", label=f"{corner}, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT noise (nV/rtHz)")
    axes.set_title(f"Output noise density at 20 mA, {core}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "plot_noise.png")
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, record in records.items():
        frequency = array(record, "transfer", "frequency")
        keep = frequency >= 10
        axes.semilogx(frequency[keep], array(record, "transfer", "psr_transistors_db")[keep], color=colours[corner],
                      label=f"{corner}, transistors")
        axes.semilogx(frequency[keep], array(record, "transfer", "psr_model_db")[keep], color=colours[corner],
                      linestyle="--", label=f"{corner}, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSR from VIN (dB)")
    axes.set_title(f"PSR at 20 mA and the corner's VIN, {core}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "plot_psr.png")
    pyplot.close(figure)

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    for name, label in (("cold", "-20 C"), ("tt", "27 C"), ("hot", "110 C")):
        left.plot(np.arange(trim.CODES), tables[name], marker=".", label=label)
    left.axhline(1.2, color="grey", linewidth=0.8)
    left.set_xlabel("trim code")
    left.set_ylabel("VOUT (V)")
    left.set_title("Trim transfer, tt (model)", fontsize=9)
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    trimmed, untrimmed = histograms["tt"]
    bins = np.linspace(0, max(0.6, float(np.max(untrimmed))), 61)
    right.hist(untrimmed, bins=bins, alpha=0.6, label="untrimmed")
    right.hist(trimmed, bins=bins, alpha=0.6, label="trimmed")
    right.axvline(0.5, color="grey", linewidth=0.8)
    right.set_xlabel("worst |VOUT - 1.2 V| (%)")
    right.set_ylabel("draws")
    right.set_title(f"{YIELD_DRAWS} draws, tt (model)", fontsize=9)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "plot_trim.png")
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m picorail.records")
    parser.add_argument("runs", type=Path, help="folder holding the make records runs")
    parser.add_argument("out", type=Path, help="folder for records.md and the plots")
    parser.add_argument("--command", action="append", default=[], help="command line of a run, for the record")
    args = parser.parse_args(argv)
    try:
        records, tables, histograms, inside = write_report(args.runs, args.out / "records.md", args.command)
        plot(records, tables, histograms, args.out)
    except (RecordError, model.ModelError, trim.TrimError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"records: written to {args.out / 'records.md'}; offset spread {'confirmed' if inside else 'NOT confirmed'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
