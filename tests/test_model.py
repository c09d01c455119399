# ============================================================================
# test_model.py  model measurements and the model's converter
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import blocks, converter, measures, spice
from model.converter import LSB

CASES = Path(__file__).parent / "cases"
LEVELS = [16 * step + 8 for step in range(16)]


def ramp(name):
    table = measures.read_columns(CASES / name, 2)
    return table[:, 0], table[:, 1]


def ideal_converter(**changes):
    levels = np.arange(5) * 4e-6
    parts = {
        "input": converter.Input(levels, np.zeros(5), np.zeros(5)),
        "held": converter.Held(pedestal=4e-6, gain=1.0, square=0.0, offset=0.0,
                               rise_levels=levels, rise_fraction=np.zeros(5),
                               fall_levels=levels, fall_fraction=np.zeros(5),
                               noise_levels=levels, noise_rms=np.zeros(5)),
        "ladder": converter.Ladder(weights=LSB * 2.0 ** np.arange(8), pedestal_copy=4e-6, idle=0.0),
        "comparator": converter.Comparator(half=LSB / 2, offset=0.0, noise_levels=levels, noise_rms=np.zeros(5)),
    }
    return converter.Converter(**(parts | changes))


# ----------------------------------------------------------------------------
# DNL
# ----------------------------------------------------------------------------

def test_wide_and_missing_codes():
    values = measures.dnl(*ramp("model_ramp_wide_missing.txt"))
    assert values.size == 254
    # values[k - 1] is code k
    assert values[59] == pytest.approx(0.6, abs=0.04)
    assert values[60] == pytest.approx(-0.2, abs=0.04)
    assert values[179] == pytest.approx(-1.0, abs=0.04)
    assert values[180] == pytest.approx(0.25, abs=0.04)
    assert measures.worst(values) == pytest.approx(-1.0, abs=0.04)


def test_worst_dnl_in_both_orders():
    first = measures.dnl(*ramp("model_ramp_wide_first.txt"))
    second = measures.dnl(*ramp("model_ramp_narrow_first.txt"))
    assert measures.worst(first) == pytest.approx(0.6, abs=0.04)
    assert measures.worst(second) == pytest.approx(0.6, abs=0.04)
    assert first[199] == pytest.approx(-0.45, abs=0.04)
    assert second[39] == pytest.approx(-0.45, abs=0.04)


def test_worst_keeps_sign_in_both_orders():
    assert measures.worst([0.3, -0.7]) == -0.7
    assert measures.worst([-0.7, 0.3]) == -0.7
    assert measures.worst([0.7, -0.3]) == 0.7


def test_ramp_short_of_top_code_fails():
    inputs, codes = ramp("model_ramp_wide_missing.txt")
    keep = codes < 250
    with pytest.raises(measures.MeasureError):
        measures.dnl(inputs[keep], codes[keep])


def test_falling_ramp_fails():
    inputs, codes = ramp("model_ramp_wide_missing.txt")
    with pytest.raises(measures.MeasureError):
        measures.dnl(inputs[::-1], codes)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def test_sine_with_harmonic_and_noise():
    values = measures.read_columns(CASES / "model_sine_harmonic_noise.txt", 1)[:, 0]
    assert measures.sndr_db(values, 101) == pytest.approx(38.24, abs=0.2)


def test_sndr_of_wrong_bin_is_low():
    values = measures.read_columns(CASES / "model_sine_harmonic_noise.txt", 1)[:, 0]
    assert measures.sndr_db(values, 303) < -30


def test_sndr_bin_outside_record_fails():
    with pytest.raises(measures.MeasureError):
        measures.sndr_db(np.zeros(4096), 2048)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_garbled_case_fails():
    with pytest.raises(measures.MeasureError):
        measures.read_columns(CASES / "model_garbled.txt", 2)


def test_missing_case_fails():
    with pytest.raises(measures.MeasureError):
        measures.read_columns(CASES / "model_no_such_case.txt", 2)


def test_codes_out_of_range_fail():
    with pytest.raises(measures.MeasureError):
        measures.mean_abs_diff([1, 256], [1, 2])
    with pytest.raises(measures.MeasureError):
        measures.mean_abs_diff([1, 2.5], [1, 2])


def test_mean_abs_diff():
    assert measures.mean_abs_diff([8, 24, 40, 56], [9, 22, 40, 56]) == pytest.approx(0.75)
    with pytest.raises(measures.MeasureError):
        measures.mean_abs_diff([8, 24], [8, 24, 40])


def test_unprinted_and_nan_figures_fail():
    with pytest.raises(spice.SpiceError):
        spice.take(spice.figures("weight_0 = 6.2e-08\n"), "weight_1")
    with pytest.raises(spice.SpiceError):
        spice.figures("threshold = nan\n")


def test_held_record_short_of_the_frames_fails(tmp_path):
    record = tmp_path / "held.txt"
    np.savetxt(record, np.column_stack([np.arange(1000) * 1e-9, np.zeros(1000)]))
    with pytest.raises(spice.SpiceError):
        blocks.held_samples(record)


# ----------------------------------------------------------------------------
# The model's converter
# ----------------------------------------------------------------------------

def test_ideal_converter_rounds_the_staircase():
    codes = ideal_converter().convert_levels(np.array(LEVELS) * LSB)
    assert codes.tolist() == LEVELS


def test_ideal_converter_has_quantisation_sndr():
    from model.bench import SIGNAL_BIN, sine_codes
    codes = sine_codes(ideal_converter(), seed=1)
    # 6.02 N + 1.76 dB at -1 dBFS
    assert measures.sndr_db(codes, SIGNAL_BIN) == pytest.approx(48.9, abs=0.4)


@pytest.mark.parametrize("rms_lsb, expected_db", [(0.289, 45.9), (0.577, 41.9)])
def test_trial_noise_adds_to_quantisation(rms_lsb, expected_db):
    # noise drawn once a trial acts nearly as input noise: 48.9 dB less
    # 10 log(1 + 12 sigma^2), within 0.6 dB, and a factor of 2 in sigma
    # moves it 4 dB
    from model.bench import SIGNAL_BIN, sine_codes
    noisy = converter.Comparator(half=LSB / 2, offset=0.0, noise_levels=np.arange(5) * 4e-6,
                                 noise_rms=np.full(5, rms_lsb * LSB))
    codes = sine_codes(ideal_converter(comparator=noisy), seed=1)
    assert measures.sndr_db(codes, SIGNAL_BIN) == pytest.approx(expected_db, abs=0.6)


def test_trial_noise_follows_the_level():
    # noise only above 8 uA: codes of a low level stay exact, a high one spreads
    loud_top = converter.Comparator(half=LSB / 2, offset=0.0, noise_levels=np.arange(5) * 4e-6,
                                    noise_rms=np.array([0, 0, 0, 2, 2]) * LSB)
    model = ideal_converter(comparator=loud_top)
    generator = np.random.default_rng(1)
    low = model.convert_levels(np.full(200, 40.2 * LSB), generator)
    high = model.convert_levels(np.full(200, 230.2 * LSB), generator)
    assert set(low.tolist()) == {40}
    assert np.std(high) == pytest.approx(2.0, rel=0.25)


def test_comparator_offset_moves_codes_down():
    late = converter.Comparator(half=LSB / 2, offset=-LSB, noise_levels=np.arange(5) * 4e-6,
                                noise_rms=np.zeros(5))
    codes = ideal_converter(comparator=late).convert_levels(np.array(LEVELS) * LSB)
    assert codes.tolist() == [level - 1 for level in LEVELS]


def test_heavy_msb_gives_wide_code():
    weights = LSB * 2.0 ** np.arange(8)
    weights[7] *= 1.01
    model = ideal_converter(ladder=converter.Ladder(weights=weights, pedestal_copy=4e-6, idle=0.0))
    from model.bench import ramp_dnl
    values = ramp_dnl(model)
    # 1.28 LSB extra at the MSB widens code 127, read in the endpoint LSB
    assert values[126] == pytest.approx(2.28 / (1 + 1.28 / 254) - 1, abs=0.03)


def test_large_offset_keeps_the_ramp_measurable():
    early = converter.Comparator(half=LSB / 2, offset=20 * LSB, noise_levels=np.arange(5) * 4e-6,
                                 noise_rms=np.zeros(5))
    from model.bench import ramp_dnl
    values = ramp_dnl(ideal_converter(comparator=early))
    assert np.max(np.abs(values)) < 0.05


def test_residue_follows_the_step():
    model = ideal_converter()
    model.held.rise_fraction = np.full(5, 0.01)
    model.held.fall_fraction = np.full(5, 0.02)
    held = model.held.current(np.array([5e-6, 4e-6]), np.array([4e-6, 5e-6]))
    static = model.held.static(np.array([5e-6, 4e-6]))
    assert (held - static) == pytest.approx([-0.01e-6, 0.02e-6])
