"""Model of picorail's output noise and VOUT error, built from block simulations."""
import logging
import math
from dataclasses import dataclass, field

import numpy as np

from picorail import trim

NOISE_BAND = (10.0, 1e6)
TARGET_V = trim.TARGET_V
ACCURACY_PCT = 0.5


class ModelError(ValueError):
    pass


def _curve(name, values, length=None, complex_ok=False):
    array = np.asarray(values, dtype=complex if complex_ok else float)
    if array.ndim == 0 or array.size == 0:
        raise ModelError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    if length is not None and array.shape[0] != length:
        raise ModelError(f"{name} has {array.shape[0]} points against {length} frequencies")
    return array


def _frequency(values):
    frequency = _curve("frequency", values)
    if frequency.ndim != 1 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency must be positive and rising")
    return frequency


# NOISE INTEGRAL
def integrate_density(frequency, density, band=NOISE_BAND):
    """Integral of a density over the band, each interval a power law between its ends.

    ngspice integrates its .noise spectra the same way, so a model and a .noise total on one
    frequency grid differ only by their densities.
    """
    frequency = _frequency(frequency)
    density = _curve("density", density, len(frequency))
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    low, high = band
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ModelError(f"the band {low:g} to {high:g} Hz is not inside {frequency[0]:g} to {frequency[-1]:g} Hz")

    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        if s1 == 0 or s2 == 0:
            total += _linear_part(f1, f2, s1, s2, start, stop)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        scale = s1 / f1 ** exponent
        if abs(exponent + 1) < 1e-9:
            total += scale * math.log(stop / start)
        else:
            total += scale / (exponent + 1) * (stop ** (exponent + 1) - start ** (exponent + 1))
    return total


def _linear_part(f1, f2, s1, s2, start, stop):
    slope = (s2 - s1) / (f2 - f1)
    at_start = s1 + slope * (start - f1)
    at_stop = s1 + slope * (stop - f1)
    return 0.5 * (at_start + at_stop) * (stop - start)


def rms(frequency, density, band=NOISE_BAND):
    return math.sqrt(integrate_density(frequency, density, band))


def error_db(model_rms, reference_rms):
    if model_rms <= 0 or reference_rms <= 0:
        raise ModelError(f"integrated noise must be positive: model {model_rms}, transistors {reference_rms}")
    return abs(20 * math.log10(model_rms / reference_rms))


# BLOCK NETWORK
@dataclass
class Block:
    """A block seen at its ports: current out of port p for a volt on port q, and noise currents.

    Each port is a node of the regulator. The noise density of a port is the current out of it
    with every port held, so a block's ports are taken as uncorrelated.
    """
    name: str
    ports: tuple
    admittance: np.ndarray  # frequencies x ports x ports, A/V
    noise: dict = field(default_factory=dict)  # port -> A^2/Hz on the noise frequencies

    def __post_init__(self):
        self.ports = tuple(self.ports)
        if len(set(self.ports)) != len(self.ports):
            raise ModelError(f"{self.name}: a port is listed twice")
        self.admittance = _curve(f"{self.name} admittance", self.admittance, complex_ok=True)
        count = len(self.ports)
        if self.admittance.ndim != 3 or self.admittance.shape[1:] != (count, count):
            raise ModelError(f"{self.name}: the admittance is not {count} x {count} at each frequency")
        for port in self.noise:
            if port not in self.ports:
                raise ModelError(f"{self.name}: noise at {port}, which is not a port")


class Network:
    """Nodal equations of the blocks joined at their ports.

    Kirchhoff's law at each unknown node n, summed over the blocks on it:
        sum_b I_b,n = sum_b (Y_b V_b)_n + i_noise = 0,
    so A V_unknown = -(B V_known + i_noise), with V_known the held nodes (reference and rails).
    """

    def __init__(self, frequency, blocks, unknown, known):
        self.frequency = _frequency(frequency)
        self.blocks = list(blocks)
        self.unknown = list(unknown)
        self.known = list(known)
        points = len(self.frequency)
        index = {node: k for k, node in enumerate(self.unknown)}
        held = {node: k for k, node in enumerate(self.known)}
        self.a = np.zeros((points, len(self.unknown), len(self.unknown)), dtype=complex)
        self.b = np.zeros((points, len(self.unknown), len(self.known)), dtype=complex)
        for block in self.blocks:
            if block.admittance.shape[0] != points:
                raise ModelError(f"{block.name}: {block.admittance.shape[0]} points against {points} frequencies")
            for p, row_node in enumerate(block.ports):
                if row_node in held:
                    continue
                if row_node not in index:
                    raise ModelError(f"{block.name}: port {row_node} is neither solved nor held")
                for q, column_node in enumerate(block.ports):
                    target = self.a if column_node in index else self.b
                    column = index[column_node] if column_node in index else held[column_node]
                    target[:, index[row_node], column] += block.admittance[:, p, q]
        self.inverse = np.linalg.inv(self.a)

    def current_gain(self, output, node):
        """V at output per A of current put into node."""
        return -self.inverse[:, self.unknown.index(output), self.unknown.index(node)]

    def voltage_gain(self, output, node):
        """V at output per V on a held node."""
        row = self.inverse[:, self.unknown.index(output), :]
        return -np.einsum("fk,fk->f", row, self.b[:, :, self.known.index(node)])


@dataclass
class NoiseResult:
    frequency: np.ndarray
    sources: dict  # source name -> output density, V^2/Hz
    total: np.ndarray

    def rms(self, band=NOISE_BAND):
        return rms(self.frequency, self.total, band)

    def shares(self, band=NOISE_BAND):
        return {name: rms(self.frequency, density, band) for name, density in self.sources.items()}


def grid_positions(frequency, points):
    """Index of each point on a finer grid that holds it."""
    positions = []
    for f in _frequency(points):
        match = np.flatnonzero(np.isclose(frequency, f, rtol=1e-6))
        if match.size != 1:
            raise ModelError(f"the noise frequency {f:g} Hz is not on the transfer grid")
        positions.append(match[0])
    return np.array(positions)


def output_noise(network, output, noise_frequency):
    """Each block's port noise times its transfer to the output, summed as powers."""
    noise_frequency = _frequency(noise_frequency)
    positions = grid_positions(network.frequency, noise_frequency)
    sources = {}
    for block in network.blocks:
        for port, density in block.noise.items():
            density = _curve(f"{block.name} noise at {port}", density, len(noise_frequency))
            if np.any(density < 0):
                raise ModelError(f"{block.name} noise at {port} is negative")
            gain = network.current_gain(output, port)[positions]
            name = block.name if len(block.noise) == 1 else f"{block.name}.{port}"
            sources[name] = np.abs(gain) ** 2 * density
    if not sources:
        raise ModelError("no block carries a noise source")
    total = np.sum(list(sources.values()), axis=0)
    return NoiseResult(noise_frequency, sources, total)


# VOUT ERROR
def vout(vref, input_error, ratio):
    """The loop holds fb at vref less the EA's input error, and fb is vout times the tap ratio."""
    return (vref - input_error) / np.asarray(ratio)


@dataclass(frozen=True)
class Regulation:
    """Small-signal terms of the loop near DC at one operating point."""
    line: float  # dVOUT / dVIN
    aux: float  # dVOUT / dVAUX


def error_pct(value, target=TARGET_V):
    return np.abs(np.asarray(value) - target) / target * 100


def quantization_pct(ratios):
    """Largest and smallest VOUT step between neighbouring codes, in % of code 16."""
    values = 1.0 / np.asarray(ratios, dtype=float)
    if values.ndim != 1 or values.size != trim.CODES or not np.all(np.isfinite(values)):
        raise ModelError(f"expected {trim.CODES} finite tap ratios")
    steps = np.diff(values) / values[16] * 100
    return float(np.max(steps)), float(np.min(steps))


# OFFSET SPREAD
@dataclass(frozen=True)
class Mismatch:
    """The kit's mismatch coefficients of one device type, per device of area W L."""
    vth_vm: float  # sigma of the threshold shift times sqrt(W L), V m
    beta_m: float  # sigma of the relative current factor times sqrt(W L), m
    width_m: float  # sigma of the drawn width, m
    length_m: float  # sigma of the drawn length, m

    def vth(self, width, length):
        return self.vth_vm / math.sqrt(width * length)

    def beta(self, width, length):
        return math.sqrt((self.beta_m / math.sqrt(width * length)) ** 2
                         + (self.width_m / width) ** 2 + (self.length_m / length) ** 2)


@dataclass(frozen=True)
class Device:
    role: str  # input, sink, load
    width: float
    length: float
    gm: float
    current: float
    mismatch: Mismatch


def offset_sigma(devices, input_gm):
    """Input-referred offset sigma of a differential stage from its matched pairs.

    Each device's threshold and current-factor errors move its current by gm dVth and I dbeta/beta,
    which the input pair's gm turns into an input voltage. Both sides of a pair draw independently.
    """
    if input_gm <= 0:
        raise ModelError(f"the input pair's gm must be positive, not {input_gm}")
    roles = {device.role for device in devices}
    if "input" not in roles:
        raise ModelError("no input pair among the devices")
    variance = 0.0
    for device in devices:
        if device.width <= 0 or device.length <= 0 or device.gm <= 0 or device.current <= 0:
            raise ModelError(f"{device.role} device has a size, gm or current that is not positive")
        threshold = device.gm / input_gm * device.mismatch.vth(device.width, device.length)
        factor = device.current / input_gm * device.mismatch.beta(device.width, device.length)
        variance += threshold ** 2 + factor ** 2
    return math.sqrt(variance)


def tap_ratios(resistance, tap_units):
    """R_below / R_total at each tap of a string, units listed from ground up."""
    resistance = np.asarray(resistance, dtype=float)
    below = np.cumsum(resistance, axis=-1)
    total = below[..., -1:]
    taps = np.asarray(tap_units)
    if np.any(taps <= 0) or np.any(taps >= resistance.shape[-1]):
        raise ModelError(f"a tap lies outside the string of {resistance.shape[-1]} units")
    return below[..., taps - 1] / total


def ratio_sigma(resistance, sigma, tap_units):
    """Relative sigma of each tap ratio when every unit draws independently with relative sigma.

    r = R_below / (R_below + R_above), so dr/r = (1 - r) (dR_below/R_below - dR_above/R_above).
    """
    resistance = np.asarray(resistance, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if resistance.shape != sigma.shape or resistance.ndim != 1 or np.any(resistance <= 0) or np.any(sigma < 0):
        raise ModelError("unit resistances and sigmas must be positive and of one length")
    ratio = tap_ratios(resistance, tap_units)
    spread = (resistance * sigma) ** 2
    out = []
    for below, r in zip(np.asarray(tap_units), ratio):
        variance = spread[:below].sum() / resistance[:below].sum() ** 2 \
            + spread[below:].sum() / resistance[below:].sum() ** 2
        out.append((1 - r) * math.sqrt(variance))
    return np.array(out)


# TRIM AND YIELD
def trimmed(vout_trim, vout_check, codes):
    """Run the product's trim procedure on the trim-condition VOUT and judge the chosen code.

    vout_trim holds VOUT at every code at the trim condition, vout_check conditions x codes at the
    condition judged. Returns the code and the worst error over the conditions at that code.
    """
    result = trim.choose_code(*((code, float(vout_trim[code])) for code in codes))
    errors = error_pct(np.asarray(vout_check)[..., result.code])
    return result.code, float(np.max(errors))


@dataclass(frozen=True)
class Draw:
    offset_sigma_v: float  # EA input offset
    resistance: np.ndarray  # string units from ground up, relative
    sigma: np.ndarray  # relative sigma of each unit
    tap_units: np.ndarray  # units below each code's tap


def draw_errors(vout_trim, vout_check, ratios_trim, ratios_check, spread, codes, draws, seed):
    """Trimmed and untrimmed worst errors over draws of the EA offset and the string's units.

    A draw's offset adds to the EA's input error, and its units scale each tap ratio by the same
    factor at every condition, so VOUT = (vref - e - offset) / (r s) = VOUT_nominal / s - offset / (r s).
    """
    if draws < 2:
        raise ModelError("a yield needs at least two draws")
    generator = np.random.default_rng(seed)
    vout_trim = np.asarray(vout_trim, dtype=float)
    vout_check = np.atleast_2d(np.asarray(vout_check, dtype=float))
    ratios_trim = np.asarray(ratios_trim, dtype=float)
    ratios_check = np.asarray(ratios_check, dtype=float)
    nominal = tap_ratios(spread.resistance, spread.tap_units)
    trimmed_errors = np.empty(draws)
    untrimmed_errors = np.empty(draws)
    quiet = logging.getLogger(trim.__name__)
    level = quiet.level
    quiet.setLevel(logging.ERROR)
    try:
        for draw in range(draws):
            offset = generator.normal(0.0, spread.offset_sigma_v)
            units = spread.resistance * (1 + spread.sigma * generator.normal(size=spread.resistance.size))
            scale = tap_ratios(units, spread.tap_units) / nominal
            at_trim = vout_trim / scale - offset / (ratios_trim * scale)
            at_check = vout_check / scale - offset / (ratios_check * scale)
            _, trimmed_errors[draw] = trimmed(at_trim, at_check, codes)
            untrimmed_errors[draw] = float(np.max(error_pct(at_check[..., 16])))
    finally:
        quiet.setLevel(level)
    return trimmed_errors, untrimmed_errors


def yield_pct(errors, limit=ACCURACY_PCT):
    errors = _curve("errors", errors)
    return float(np.mean(errors <= limit) * 100)
