import math

import numpy as np
import pytest

from picorail import model

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def grid(low=0.01, high=1e6, per_decade=20):
    decades = math.log10(high / low)
    return low * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


NOISE_GRID = grid(10, 1e6)


def rc_block(frequency, resistance, capacitance, name="rc"):
    admittance = (1 / resistance + 2j * np.pi * frequency * capacitance)[:, None, None]
    density = np.full(NOISE_GRID.size, 4 * BOLTZMANN * KELVIN / resistance)
    return model.Block(name, ("vout",), -admittance, {"vout": density})


def divider_ratios():
    """Tap ratios of the string's form: 456 units, code k taps 396 - k units above ground."""
    return (396 - np.arange(32)) / 456


# NOISE INTEGRAL
def test_one_pole_white_noise_matches_closed_form():
    frequency = grid(10, 1e6)
    pole = 3e4
    white = 4e-16
    density = white / (1 + (frequency / pole) ** 2)
    expected = white * pole * (math.atan(1e6 / pole) - math.atan(10 / pole))
    assert model.integrate_density(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_flicker_noise_over_one_decade_is_exact():
    frequency = grid(10, 1e6)
    density = 1e-12 / frequency
    assert model.integrate_density(frequency, density, (1e3, 1e4)) == pytest.approx(1e-12 * math.log(10), rel=1e-9)


def test_band_ends_between_points():
    frequency = np.array([1.0, 100.0])
    density = np.array([2.0, 2.0])
    assert model.integrate_density(frequency, density, (10.0, 50.0)) == pytest.approx(80.0)


def test_band_outside_the_sweep_fails():
    frequency = grid(10, 1e5)
    with pytest.raises(model.ModelError, match="band"):
        model.integrate_density(frequency, np.ones_like(frequency))


def test_negative_or_missing_density_fails():
    frequency = grid(10, 1e6)
    with pytest.raises(model.ModelError):
        model.integrate_density(frequency, -np.ones_like(frequency))
    with pytest.raises(model.ModelError):
        model.integrate_density(frequency, np.ones(frequency.size - 1))
    with pytest.raises(model.ModelError):
        model.integrate_density(frequency, np.full(frequency.size, np.nan))


def test_error_db_is_symmetric():
    assert model.error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert model.error_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.error_db(0.0, 1.0)


# NETWORK
def test_resistor_noise_on_a_capacitor_integrates_to_its_closed_form():
    frequency = grid()
    resistance, capacitance = 10e3, 1e-9  # pole at 15.9 kHz
    network = model.Network(frequency, [rc_block(frequency, resistance, capacitance)], ["vout"], [])
    noise = model.output_noise(network, "vout", grid(10, 1e6))
    pole = 1 / (2 * math.pi * resistance * capacitance)
    expected = 4 * BOLTZMANN * KELVIN * resistance * pole * (math.atan(1e6 / pole) - math.atan(10 / pole))
    assert noise.rms() ** 2 == pytest.approx(expected, rel=2e-3)


def test_two_sources_in_both_orders():
    frequency = grid()
    quiet = rc_block(frequency, 1e6, 1e-12, "quiet")
    loud = rc_block(frequency, 1e3, 1e-12, "loud")
    first = model.output_noise(model.Network(frequency, [quiet, loud], ["vout"], []), "vout", grid(10, 1e6))
    second = model.output_noise(model.Network(frequency, [loud, quiet], ["vout"], []), "vout", grid(10, 1e6))
    assert first.rms() == pytest.approx(second.rms(), rel=1e-12)
    for result in (first, second):
        shares = result.shares()
        # the 1 kohm source is 1000 times the current density into the same node, so its share is 31.6 times
        assert shares["loud"] / shares["quiet"] == pytest.approx(math.sqrt(1000), rel=1e-6)


def test_voltage_gain_of_a_divider_with_its_sign():
    frequency = grid(1, 10)
    top = np.array([[1.0, -1.0], [-1.0, 1.0]]) * 1e-3  # 1 kohm between vin and vout
    bottom = np.array([[1.0]]) * 3e-3  # 333 ohm to ground
    blocks = [model.Block("top", ("vin", "vout"), -np.repeat(top[None], frequency.size, axis=0)),
              model.Block("bottom", ("vout",), -np.repeat(bottom[None], frequency.size, axis=0))]
    network = model.Network(frequency, blocks, ["vout"], ["vin"])
    assert network.voltage_gain("vout", "vin") == pytest.approx(np.full(frequency.size, 0.25))
    assert network.current_gain("vout", "vout") == pytest.approx(np.full(frequency.size, 250.0))


def test_a_port_that_is_neither_solved_nor_held_fails():
    frequency = grid(1, 10)
    block = model.Block("lost", ("nowhere",), np.ones((frequency.size, 1, 1)))
    with pytest.raises(model.ModelError, match="neither"):
        model.Network(frequency, [block], ["vout"], [])


def test_noise_off_the_transfer_grid_fails():
    frequency = grid(1, 1e6, 10)
    network = model.Network(frequency, [rc_block(frequency, 1e3, 1e-12)], ["vout"], [])
    with pytest.raises(model.ModelError, match="not on the transfer grid"):
        model.output_noise(network, "vout", NOISE_GRID)


# ERROR
def test_vout_from_reference_error_and_ratio():
    assert model.vout(1.0, 0.0, 1 / 1.2) == pytest.approx(1.2)
    # a positive input error lowers VOUT by itself over the ratio
    assert model.vout(1.0, 1e-3, 0.5) == pytest.approx(1.998)


def test_quantization_of_equal_and_unequal_steps():
    values = 1.2 * (1 + 0.0025 * (np.arange(32) - 16))
    high, low = model.quantization_pct(1 / values)
    assert high == pytest.approx(0.25) and low == pytest.approx(0.25)
    values[12:] += 0.003  # one step 1.2 mV wider, between codes 11 and 12
    high, low = model.quantization_pct(1 / values)
    assert high == pytest.approx(0.6 / 1.203, rel=1e-6)
    assert low == pytest.approx(0.25 * 1.2 / 1.203, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.quantization_pct(np.ones(31))


def test_offset_sigma_of_a_pair_and_a_load():
    plain = model.Mismatch(vth_vm=4e-9, beta_m=0.0, width_m=0.0, length_m=0.0)
    pair = [model.Device("input", 10e-6, 1e-6, 1e-4, 1e-5, plain) for _ in range(2)]
    # 4 mV um over sqrt(10 um^2) per device, two devices
    assert model.offset_sigma(pair, 1e-4) == pytest.approx(math.sqrt(2) * 4e-3 / math.sqrt(10), rel=1e-9)
    load = [model.Device("load", 10e-6, 1e-6, 0.5e-4, 1e-5, plain) for _ in range(2)]
    both = model.offset_sigma(pair + load, 1e-4)
    assert both == pytest.approx(math.sqrt(1.25) * math.sqrt(2) * 4e-3 / math.sqrt(10), rel=1e-9)
    current = model.Mismatch(vth_vm=0.0, beta_m=1e-8, width_m=0.0, length_m=0.0)
    factor = [model.Device("input", 1e-6, 1e-6, 1e-4, 2e-5, current)]
    # 1% of 20 uA over 0.1 mS
    assert model.offset_sigma(factor, 1e-4) == pytest.approx(2e-3, rel=1e-9)


def test_offset_sigma_needs_an_input_pair():
    plain = model.Mismatch(4e-9, 0.0, 0.0, 0.0)
    with pytest.raises(model.ModelError, match="input pair"):
        model.offset_sigma([model.Device("load", 1e-6, 1e-6, 1e-4, 1e-5, plain)], 1e-4)


def test_ratio_sigma_of_two_equal_units():
    sigma = model.ratio_sigma(np.ones(2), np.full(2, 0.01), np.array([1]))
    assert sigma[0] == pytest.approx(0.01 / math.sqrt(2))


def test_ratio_sigma_against_draws():
    resistance = np.ones(40)
    sigma = np.full(40, 0.02)
    taps = np.array([10, 30])
    generator = np.random.default_rng(5)
    units = resistance * (1 + sigma * generator.normal(size=(20000, 40)))
    spread = np.std(model.tap_ratios(units, taps) / model.tap_ratios(resistance, taps), axis=0)
    assert model.ratio_sigma(resistance, sigma, taps) == pytest.approx(spread, rel=0.03)


def test_trim_on_the_model_picks_the_nearest_code():
    low = model.vout(1.0, 0.006, divider_ratios())  # 0.6% low: code 18 is 0.074% low, 19 0.19% high
    code, worst = model.trimmed(low, low[None, :], (8, 24))
    assert code == 18
    assert worst == pytest.approx(abs(0.994 * 456 / 378 - 1.2) / 1.2 * 100)
    high = model.vout(1.0, -0.006, divider_ratios())
    code, _ = model.trimmed(high, high[None, :], (24, 8))
    assert code == 14


def test_draws_without_spread_repeat_the_nominal_case():
    ratios = divider_ratios()
    values = model.vout(1.0, 0.006, ratios)
    spread = model.Draw(0.0, np.ones(456), np.zeros(456), 396 - np.arange(32))
    trimmed, untrimmed = model.draw_errors(values, values[None, :], ratios, ratios, spread, (8, 24), 4, 1)
    assert trimmed == pytest.approx(np.full(4, abs(values[18] - 1.2) / 1.2 * 100))
    assert untrimmed == pytest.approx(np.full(4, 0.6), rel=1e-6)
    assert model.yield_pct(np.array([0.1, 0.6, 0.4, 0.2])) == pytest.approx(75.0)
