# ============================================================================
# test_codes.py  code extraction and converter figures
# ============================================================================

from pathlib import Path

import pytest

from measure import codes as figures
from measure import report
from measure.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
LEVELS = [16 * step + 8 for step in range(16)]


def case_codes(name):
    return [code for _, code in report.bench_codes(CASES / name, VDD)]


# ----------------------------------------------------------------------------
# Reading bench output
# ----------------------------------------------------------------------------

def test_ideal_staircase_codes_are_read_back():
    assert case_codes("staircase_ideal.txt") == LEVELS


def test_bit_order_is_msb_first():
    assert case_codes("bit_order.txt") == [1, 128, 1, 128]


def test_garbled_file_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "garbled.txt", report.SIGNALS)


def test_missing_file_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "no_such_file.txt", report.SIGNALS)


def test_wrong_vector_count_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "staircase_ideal.txt", report.SIGNALS[:-1])


def test_code_between_levels_fails():
    waves = read_wrdata(CASES / "bit_order.txt", report.SIGNALS)
    waves["code3"] = waves["code3"] * 0 + 0.5 * VDD
    with pytest.raises(figures.CodeError):
        figures.stored_codes(waves, VDD)


# ----------------------------------------------------------------------------
# Staircase after endpoint correction
# ----------------------------------------------------------------------------

def test_ideal_staircase_has_no_error():
    assert figures.corrected_error(LEVELS, LEVELS) == 0.0


def test_gain_and_offset_are_removed_and_one_wrong_code_is_kept():
    codes = case_codes("staircase_gain_offset.txt")
    error = figures.corrected_error(codes, LEVELS)
    # a code one high at gain 0.9 reads 1 / 0.9 LSB at the input, within rounding
    assert 0.6 < error < 1.7


def test_half_gain_doubles_a_code_error():
    codes = [level // 2 for level in LEVELS]
    codes[7] += 1
    assert figures.corrected_error(codes, LEVELS) == pytest.approx(2.0, abs=0.05)


def test_worst_error_is_found_in_both_orders():
    first = list(LEVELS)
    first[3] += 1
    first[9] -= 2
    second = list(LEVELS)
    second[3] -= 2
    second[9] += 1
    assert figures.corrected_error(first, LEVELS) == pytest.approx(2.0)
    assert figures.corrected_error(second, LEVELS) == pytest.approx(2.0)


def test_falling_staircase_fails():
    with pytest.raises(figures.CodeError):
        figures.corrected_error(list(reversed(LEVELS)), LEVELS)


def test_short_staircase_fails():
    with pytest.raises(figures.CodeError):
        figures.corrected_error(LEVELS[:2], LEVELS[:2])


# ----------------------------------------------------------------------------
# Offset and gain error
# ----------------------------------------------------------------------------

def test_endpoint_case_gives_offset_and_gain():
    codes = case_codes("endpoints_offset_gain.txt")
    offset, gain = figures.endpoint_errors(codes[1], codes[3], 8, 232)
    assert offset == pytest.approx(3.0)
    assert gain == pytest.approx((235 / 224 - 1) * 256)


def test_endpoint_signs_follow_the_converter():
    offset, gain = figures.endpoint_errors(5, 5 + 224 * 0.96, 8, 232)
    assert offset == pytest.approx(-3.0)
    assert gain == pytest.approx(-0.04 * 256)


def test_clipped_endpoint_fails_either_end():
    codes = case_codes("endpoints_clipped.txt")
    with pytest.raises(figures.CodeError):
        figures.endpoint_errors(codes[1], codes[3], 8, 232)
    with pytest.raises(figures.CodeError):
        figures.endpoint_errors(0, 230, 8, 232)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

SLEEP, RELEASE = 2.2e-6, 3.2e-6


def wake_codes(before, after):
    """Codes stored every 0.5 us before sleep and from 0.3 us after release."""
    stored = [(1.0e-6 + index * 0.5e-6, code) for index, code in enumerate(before)]
    stored += [(RELEASE + 0.3e-6 + index * 0.5e-6, code) for index, code in enumerate(after)]
    return stored


def test_wake_time_is_first_code_that_stays_settled():
    stored = wake_codes([192, 192, 192], [100, 180, 191, 192, 193])
    assert figures.wake_time(stored, SLEEP, RELEASE) == pytest.approx(1.3e-6)


def test_wake_time_waits_out_an_overshoot_from_either_side():
    rising = wake_codes([192, 192, 192], [150, 191, 194, 192, 192])
    falling = wake_codes([192, 192, 192], [230, 193, 190, 192, 192])
    assert figures.wake_time(rising, SLEEP, RELEASE) == pytest.approx(1.8e-6)
    assert figures.wake_time(falling, SLEEP, RELEASE) == pytest.approx(1.8e-6)


def test_wake_time_reference_comes_from_before_sleep():
    stored = wake_codes([100, 100, 100], [60, 100, 100])
    assert figures.wake_time(stored, SLEEP, RELEASE) == pytest.approx(0.8e-6)


def test_code_stored_during_power_down_fails():
    stored = wake_codes([192, 192, 192], [192, 192]) + [(2.6e-6, 192)]
    with pytest.raises(figures.CodeError):
        figures.wake_time(sorted(stored), SLEEP, RELEASE)


def test_unsettled_end_gives_a_lower_bound():
    stored = wake_codes([192, 192, 192], [100, 150, 170, 185])
    with pytest.raises(figures.NotSettled) as unsettled:
        figures.wake_time(stored, SLEEP, RELEASE)
    assert unsettled.value.bound == pytest.approx(1.8e-6)
    assert unsettled.value.error == pytest.approx(-7)


def test_report_prints_the_bound_and_flags_it(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "bench_codes",
                        lambda path, vdd: wake_codes([192, 192, 192], [100, 150, 170, 185]))
    lines = report.wakeup("unused", 1.8, SLEEP, RELEASE)
    assert "wake_settled = 0" in lines
    assert "wake_us = 1.8000" in lines


def test_report_prints_a_settled_wake_time(monkeypatch):
    monkeypatch.setattr(report, "bench_codes",
                        lambda path, vdd: wake_codes([192, 192, 192], [100, 191, 192, 192]))
    lines = report.wakeup("unused", 1.8, SLEEP, RELEASE)
    assert "wake_settled = 1" in lines
    assert "wake_us = 0.8000" in lines


def test_reset_error_is_the_first_code_against_the_settled_one():
    high = wake_codes([195, 192, 192], [192, 192])
    low = wake_codes([190, 192, 192], [192, 192])
    assert figures.reset_error(high, SLEEP) == pytest.approx(3)
    assert figures.reset_error(low, SLEEP) == pytest.approx(-2)


def test_report_prints_the_reset_error(monkeypatch):
    monkeypatch.setattr(report, "bench_codes",
                        lambda path, vdd: wake_codes([188, 192, 192], [100, 191, 192, 192]))
    lines = report.wakeup("unused", 1.8, SLEEP, RELEASE)
    assert "reset_error_lsb = -4" in lines


def test_reset_error_needs_two_codes_before_sleep():
    stored = wake_codes([192], [192, 192, 192])
    with pytest.raises(figures.CodeError):
        figures.reset_error(stored, SLEEP)


def test_too_few_reference_codes_fail():
    stored = wake_codes([192], [192, 192, 192])
    with pytest.raises(figures.CodeError):
        figures.wake_time(stored, SLEEP, RELEASE)


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def test_report_prints_staircase_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert report.main(["staircase", str(CASES / "staircase_ideal.txt")]) == 0
    output = capsys.readouterr().out
    assert "code_15 = 248" in output
    assert "max_error_lsb = 0.0000" in output


def test_report_fails_on_missing_file(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert report.main(["staircase", str(CASES / "no_such_file.txt")]) == 1


def test_report_fails_without_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert report.main(["staircase", str(CASES / "staircase_ideal.txt")]) == 2


def test_report_fails_on_too_few_codes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert report.main(["staircase", str(CASES / "bit_order.txt")]) == 1
