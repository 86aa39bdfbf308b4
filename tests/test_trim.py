import logging
import math

import pytest

from picorail.trim import TrimError, choose_code, main

UNIT = 0.0026 / 1.2  # nominal unit resistor over the string total


def divider(r0, unit=UNIT, total=1.0, vref=1.0):
    return lambda code: vref * total / (r0 - code * unit)


def measure(vout, codes=(8, 24)):
    return [(code, vout(code)) for code in codes]


# KNOWN ANSWERS
@pytest.mark.parametrize("code", [3, 16, 20, 29])
def test_exact_hit(code):
    vout = divider(1 / 1.2 + code * UNIT)
    assert choose_code(*measure(vout)).code == code


def test_half_step_follows_divider_form():
    vout = divider(0.86706)
    # 1.2 V is 1.76 mV above code 15 and 1.36 mV below code 16
    assert vout(15) == pytest.approx(1.198236, abs=1e-6)
    assert vout(16) == pytest.approx(1.201355, abs=1e-6)
    result = choose_code(*measure(vout))
    assert result.code == 16
    assert result.predicted[16] == pytest.approx(vout(16), rel=1e-12)

    # a straight line through the same two points bows above the divider and picks 15
    line = [vout(8) + (vout(24) - vout(8)) * (code - 8) / 16 for code in range(32)]
    assert min(range(32), key=lambda code: abs(line[code] - 1.2)) == 15


def test_step_size_sets_code():
    # same VOUT at code 8, steps of 0.26% and 0.52%: 9.86 codes up in one, 4.93 in the other
    nominal = divider(1 / 1.17 + 8 * UNIT)
    steep = divider(1 / 1.17 + 8 * 2 * UNIT, unit=2 * UNIT)
    assert nominal(8) == pytest.approx(1.17) and steep(8) == pytest.approx(1.17)
    assert choose_code(*measure(nominal)).code == 18
    assert choose_code(*measure(steep)).code == 13


def test_fit_recovers_divider():
    r0 = 0.8702
    result = choose_code(*measure(divider(r0)))
    assert result.intercept == pytest.approx(r0, rel=1e-12)
    assert result.slope == pytest.approx(UNIT, rel=1e-9)
    assert not result.clamped


@pytest.mark.parametrize("vout_code0, expected", [(1.25, 0), (1.10, 31)])
def test_target_outside_range_is_clamped(vout_code0, expected, caplog):
    vout = divider(1 / vout_code0)
    with caplog.at_level(logging.WARNING, logger="picorail.trim"):
        result = choose_code(*measure(vout))
    assert result.code == expected
    assert result.clamped
    assert any(r.levelno == logging.WARNING and "clamped" in r.getMessage() for r in caplog.records)


# ORDER
@pytest.mark.parametrize("codes", [(8, 24), (3, 29), (11, 12)])
def test_order_does_not_matter(codes):
    vout = divider(0.8535)
    forward = choose_code(*measure(vout, codes))
    backward = choose_code(*measure(vout, codes[::-1]))
    assert forward.code == backward.code == 9
    assert forward.predicted == pytest.approx(backward.predicted, rel=1e-12)


# REJECTED INPUT
@pytest.mark.parametrize(
    "vout, message",
    [
        (math.nan, "not finite"),
        (math.inf, "not finite"),
        (None, "missing"),
        ("1.2", "not a number"),
        (True, "not a number"),
        (-1.2, "not positive"),
        (0.0, "not positive"),
        (0.85, "plausible"),
        (1.6, "plausible"),
    ],
)
def test_bad_vout_fails(vout, message):
    with pytest.raises(TrimError, match=message):
        choose_code((8, vout), (24, 1.22))
    with pytest.raises(TrimError, match=message):
        choose_code((8, 1.18), (24, vout))


@pytest.mark.parametrize("code", [-1, 32, 8.0, "8", None])
def test_bad_code_fails(code):
    with pytest.raises(TrimError, match="code"):
        choose_code((code, 1.18), (24, 1.22))


def test_equal_codes_fail():
    with pytest.raises(TrimError, match="two different codes"):
        choose_code((8, 1.18), (8, 1.19))


@pytest.mark.parametrize("first, second", [((8, 1.22), (24, 1.18)), ((24, 1.18), (8, 1.22)), ((8, 1.2), (24, 1.2))])
def test_vout_not_rising_fails(first, second):
    with pytest.raises(TrimError, match="wrong sign"):
        choose_code(first, second)


# LOG
def test_log_records(caplog):
    vout = divider(1 / 1.17 + 8 * UNIT)
    with caplog.at_level(logging.INFO, logger="picorail.trim"):
        choose_code((24, vout(24)), (8, vout(8)))
    messages = [r.getMessage() for r in caplog.records if r.name == "picorail.trim"]
    assert len(messages) == 4
    assert messages[0] == f"measured VOUT {vout(24):.6f} V at code 24"
    assert messages[1] == "measured VOUT 1.170000 V at code 8"
    assert messages[2].startswith("fit 1/VOUT = ")
    assert messages[3].startswith("chose code 18, predicted VOUT 1.200431 V")
    assert all(r.levelno == logging.INFO for r in caplog.records)


# COMMAND LINE
def test_command_line_prints_the_code(capsys):
    vout = divider(1 / 1.17 + 8 * UNIT)
    assert main([f"8:{vout(8)}", f"24:{vout(24)}"]) == 0
    assert capsys.readouterr().out == "code = 18\n"


def test_command_line_garbled_measurement_fails(capsys):
    assert main(["8:1.17x", "24:1.22"]) == 1
    assert "CODE:VOUT" in capsys.readouterr().err
    assert main(["8=1.17", "24:1.22"]) == 1


def test_command_line_outside_the_range_is_flagged(capsys):
    vout = divider(1 / 1.10 + 8 * UNIT)  # 1.2 V lies above code 31
    assert main([f"8:{vout(8)}", f"24:{vout(24)}"]) == 2
    assert capsys.readouterr().out == "code = 31\n"
