# ============================================================================
# test_codes.py  code extraction and converter figures
# ============================================================================

from pathlib import Path

import pytest

from measure import codes as figures
from measure import random_levels as draw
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
# Random levels after endpoint correction
# ----------------------------------------------------------------------------

ENDS = list(draw.END_LEVELS)
RANDOM = ENDS + draw.LEVELS


def random_error(codes, levels=RANDOM):
    return figures.corrected_error(codes, levels, ends=(0, 1))


def test_committed_include_matches_the_draw():
    assert draw.INCLUDE.read_text() == draw.include_text()


def test_draw_is_on_code_centres_off_the_grid_and_clear_of_the_end_codes():
    assert len(draw.LEVELS) == 24
    assert all(6 <= level <= 250 for level in draw.LEVELS)
    assert all(level == round(level) for level in draw.LEVELS)
    assert not any(level % 16 == 8 for level in draw.LEVELS)
    assert len(set(draw.LEVELS)) > 20


def test_ideal_quantiser_reads_no_error():
    codes = [round(level) for level in RANDOM]
    assert random_error(codes) == 0.0


def test_one_code_off_by_one_reads_one():
    codes = [round(level) for level in RANDOM]
    codes[7] -= 1
    assert random_error(codes) == pytest.approx(1.0)


def test_gain_and_offset_are_removed():
    # gain 7/8 and offset +3 put both end levels on whole codes
    read = [3 + 0.875 * level for level in RANDOM]
    codes = [round(value) for value in read]
    worst = max(abs(round(value) - value) for value in read) / 0.875
    assert codes[:2] == [10, 220]
    assert random_error(codes) == pytest.approx(worst, abs=1e-9)


def test_code_two_high_at_the_last_frame_reads_two():
    levels = ENDS + [100.25, 150.25, 200.25]
    codes = [8, 248, 100.25, 150.25, 202.25]
    assert random_error(codes, levels) == pytest.approx(2.0)


def test_code_error_scales_with_the_inverse_gain():
    levels = ENDS + [100.0, 150.0, 200.0]
    codes = [4 + 0.5 * level for level in levels]
    codes[3] -= 2
    assert random_error(codes, levels) == pytest.approx(4.0)


def test_negative_offset_is_removed():
    levels = ENDS + [100.0, 150.0, 200.0]
    codes = [level - 5 for level in levels]
    codes[2] += 2
    assert random_error(codes, levels) == pytest.approx(2.0)


def test_worst_random_error_is_found_in_both_orders():
    levels = ENDS + [60.0, 120.0, 180.0, 240.0]
    first = list(levels)
    first[2] += 1
    first[5] -= 3
    second = list(levels)
    second[2] -= 3
    second[5] += 1
    assert random_error(first, levels) == pytest.approx(3.0)
    assert random_error(second, levels) == pytest.approx(3.0)


def test_too_few_random_codes_fail():
    with pytest.raises(figures.CodeError):
        random_error(ENDS, ENDS)
    with pytest.raises(figures.CodeError):
        random_error(ENDS + [100], ENDS + [100.0, 200.0])


def test_clipped_random_code_fails():
    codes = [round(level) for level in RANDOM]
    codes[5] = 0
    with pytest.raises(figures.CodeError):
        random_error(codes)


def test_swapped_end_levels_fail():
    with pytest.raises(figures.CodeError):
        figures.corrected_error([8, 248, 100], [248.0, 8.0, 100.0], ends=(0, 1))


def test_report_prints_random_levels_of_an_ideal_run():
    lines = report.random_levels(CASES / "random_levels_ideal.txt", VDD)
    assert lines[:2] == ["code_low = 8", "code_high = 248"]
    assert "code_00 = 121" in lines and "level_00 = 121.000" in lines
    assert "code_23 = 206" in lines and "level_23 = 206.000" in lines
    assert lines[-1] == "max_error_lsb = 0.0000"


def test_report_drops_the_settling_frame():
    ideal = report.random_levels(CASES / "random_levels_ideal.txt", VDD)
    settling = report.random_levels(CASES / "random_levels_settling.txt", VDD)
    assert settling == ideal


@pytest.mark.parametrize("name", ["random_levels_short.txt", "random_levels_clipped.txt",
                                  "random_levels_garbled.txt", "no_such_file.txt"])
def test_report_fails_on_a_bad_random_run(name, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert report.main(["random_levels", str(CASES / name)]) == 1
    assert "max_error_lsb" not in capsys.readouterr().out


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
