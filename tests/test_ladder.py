# ============================================================================
# test_ladder.py  ladder DNL from bit weights
# ============================================================================

from pathlib import Path

import pytest

from measure import ladder

CASES = Path(__file__).parent / "cases"
IDEAL = [2.0 ** bit for bit in range(8)]


def run(capsys, name):
    status = ladder.main([str(CASES / name)])
    return status, capsys.readouterr()


# ----------------------------------------------------------------------------
# Reading the bench log
# ----------------------------------------------------------------------------

def test_weights_are_read_bit_zero_first():
    assert ladder.read_weights(CASES / "ladder_ideal.txt") == IDEAL


def test_missing_file_fails_without_a_figure(capsys):
    status, out = run(capsys, "ladder_no_such_file.txt")
    assert status != 0
    assert "dnl_lsb" not in out.out


def test_garbled_weight_fails_without_a_figure(capsys):
    status, out = run(capsys, "ladder_garbled.txt")
    assert status != 0
    assert out.out == ""


def test_missing_bit_fails_without_a_figure(capsys):
    status, out = run(capsys, "ladder_missing_bit.txt")
    assert status != 0
    assert out.out == ""


# ----------------------------------------------------------------------------
# DNL, INL and unit sigma
# ----------------------------------------------------------------------------

def test_ideal_ladder_has_no_error(capsys):
    status, out = run(capsys, "ladder_ideal.txt")
    assert status == 0
    assert "dnl_lsb = 0.00000" in out.out
    assert "unit_sigma_pct = 0.0000" in out.out


def test_msb_one_unit_low_misses_a_code():
    weights = ladder.read_weights(CASES / "ladder_msb_low.txt")
    steps = ladder.dnl(weights)
    # the step from 127 to 128 is 127 - 127 = 0, against an LSB of 254 / 255
    assert steps[127] == pytest.approx(-1.0)
    assert steps[0] == pytest.approx(255 / 254 - 1)
    assert abs(ladder.worst(steps)) == pytest.approx(1.0)


def test_dnl_is_in_endpoint_lsb_not_in_weight_units():
    doubled = [2 * weight for weight in IDEAL]
    doubled[7] -= 2
    assert abs(ladder.worst(ladder.dnl(doubled))) == pytest.approx(1.0)


def test_high_msb_gives_positive_dnl():
    weights = list(IDEAL)
    weights[7] = 129
    lsb = 256 / 255
    assert ladder.worst(ladder.dnl(weights)) == pytest.approx(2 / lsb - 1)


def test_worst_step_is_found_in_both_orders():
    # a high MSB outweighs a high bit 0, then a higher bit 0 outweighs the MSB
    first = list(IDEAL)
    first[7], first[0] = 128.9, 1.3
    second = list(IDEAL)
    second[7], second[0] = 128.8, 1.8
    lsb_first = sum(first) / 255
    lsb_second = sum(second) / 255
    assert ladder.worst(ladder.dnl(first)) == pytest.approx((128.9 - 127.3) / lsb_first - 1)
    assert ladder.worst(ladder.dnl(second)) == pytest.approx((2 - 1.8) / lsb_second - 1)


def test_inl_of_a_low_msb_peaks_at_mid_scale():
    weights = list(IDEAL)
    weights[7] = 127
    lsb = 254 / 255
    values = ladder.inl(weights)
    assert ladder.worst(values) == pytest.approx(127 / lsb - 127)
    assert values[0] == 0 and values[255] == pytest.approx(0)


def test_unit_sigma_of_one_unit_ten_percent_high():
    weights = list(IDEAL)
    weights[0] = 1.1
    lsb = 255.1 / 255
    expected = ((1.1 / lsb - 1) ** 2 + 254 * (1 / lsb - 1) ** 2) / 7
    assert ladder.unit_sigma(weights) == pytest.approx(expected ** 0.5)
    assert 0.035 < ladder.unit_sigma(weights) < 0.04


def test_zero_full_scale_fails():
    with pytest.raises(ladder.LadderError):
        ladder.dnl([0.0] * 8)
