import argparse
import logging
import math
import sys
from dataclasses import dataclass
from numbers import Real

import numpy as np

log = logging.getLogger(__name__)

CODES = 32
TARGET_V = 1.2
PLAUSIBLE_V = (0.9, 1.5)


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Measurement:
    code: int
    vout: float


@dataclass(frozen=True)
class TrimResult:
    code: int
    predicted: tuple[float, ...]  # VOUT for codes 0 to 31
    intercept: float  # a in 1/VOUT = a - b * code, per volt
    slope: float  # b, per volt and code
    measurements: tuple[Measurement, Measurement]
    clamped: bool


def check_measurement(code, vout):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TrimError(f"trim code {code!r} is not an integer")
    if not 0 <= code < CODES:
        raise TrimError(f"trim code {code} is outside 0 to {CODES - 1}")
    if vout is None:
        raise TrimError(f"VOUT at code {code} is missing")
    if isinstance(vout, bool) or not isinstance(vout, Real):
        raise TrimError(f"VOUT at code {code} is not a number: {vout!r}")
    vout = float(vout)
    if not math.isfinite(vout):
        raise TrimError(f"VOUT at code {code} is not finite: {vout}")
    if vout <= 0:
        raise TrimError(f"VOUT at code {code} is not positive: {vout} V")
    low, high = PLAUSIBLE_V
    if not low <= vout <= high:
        raise TrimError(f"VOUT at code {code} is {vout} V, outside the plausible {low} to {high} V")
    return Measurement(int(code), vout)


def fit_divider(first, second):
    """Fit 1/VOUT = a - b * code through two measurements and return (a, b)."""
    if first.code == second.code:
        raise TrimError(f"both measurements are at code {first.code}; two different codes are needed")
    low, high = sorted((first, second), key=lambda m: m.code)
    slope = (1.0 / low.vout - 1.0 / high.vout) / (high.code - low.code)
    if slope <= 0:
        raise TrimError(
            f"VOUT does not rise with code ({low.vout} V at code {low.code}, "
            f"{high.vout} V at code {high.code}); the fit has the wrong sign"
        )
    intercept = 1.0 / low.vout + slope * low.code
    return intercept, slope


def predict(intercept, slope):
    codes = np.arange(CODES)
    denominator = intercept - slope * codes
    if np.any(denominator <= 0):
        raise TrimError(f"the fit gives no finite VOUT at code {int(codes[denominator <= 0][0])}")
    return 1.0 / denominator


def choose_code(first, second, target=TARGET_V):
    """Pick the code whose predicted VOUT is nearest the target from two (code, VOUT) pairs."""
    measurements = tuple(check_measurement(*pair) for pair in (first, second))
    for measurement in measurements:
        log.info("measured VOUT %.6f V at code %d", measurement.vout, measurement.code)

    intercept, slope = fit_divider(*measurements)
    predicted = predict(intercept, slope)
    log.info(
        "fit 1/VOUT = %.6f - %.6e * code per volt, predicting %.6f V at code 0 to %.6f V at code %d",
        intercept, slope, predicted[0], predicted[-1], CODES - 1,
    )

    # VOUT rises with code, so the ends of the table bound the trim range
    clamped = not predicted[0] <= target <= predicted[-1]
    if clamped:
        log.warning(
            "target %.4f V is outside the trim range %.6f to %.6f V; the code is clamped",
            target, predicted[0], predicted[-1],
        )

    code = int(np.argmin(np.abs(predicted - target)))
    log.info(
        "chose code %d, predicted VOUT %.6f V, %+.3f%% from %.4f V",
        code, predicted[code], (predicted[code] - target) / target * 100, target,
    )
    return TrimResult(code, tuple(float(v) for v in predicted), float(intercept), float(slope), measurements, clamped)


# COMMAND LINE
def parse_pair(text):
    code, separator, vout = text.partition(":")
    if not separator:
        raise TrimError(f"a measurement is CODE:VOUT, not {text!r}")
    try:
        return int(code), float(vout)
    except ValueError:
        raise TrimError(f"a measurement is CODE:VOUT with an integer code and VOUT in volts, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m picorail.trim",
        description="Choose the trim code from VOUT measured at two codes at 27 C, VIN 1.55 V and 1 mA.")
    parser.add_argument("measurements", nargs=2, metavar="CODE:VOUT", help="for example 8:1.17653 24:1.22723")
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(levelname)s %(message)s", stream=sys.stderr)
    try:
        result = choose_code(*(parse_pair(text) for text in args.measurements))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    return 2 if result.clamped else 0


if __name__ == "__main__":
    raise SystemExit(main())
