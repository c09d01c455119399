# ============================================================================
# bench.py  model bench: block runs, then DNL and SNDR
# ============================================================================

import sys

import numpy as np

from model import blocks, measures, spice
from model.converter import LSB, SAMPLE_RATE

RAMP_STEP_LSB = 1 / 64
RAMP_START_LSB = -32
RAMP_END_LSB = 288
RECORD = 4096
SIGNAL_BIN = 101
LEVEL_DBFS = -1
MIDDLE = 8e-6


def ramp_dnl(model):
    """DNL of the noiseless model over a ramp, one level a frame. The ramp
    reaches 32 LSB past both ends of the range, so an offset or a gain error
    of a failing part still shows both end codes and the bench goes on to
    its SNDR."""
    inputs = np.arange(RAMP_START_LSB, RAMP_END_LSB, RAMP_STEP_LSB) * LSB
    codes = model.convert_levels(inputs)
    return measures.dnl(inputs, codes)


def sine_codes(model, seed):
    """4096 coherent samples of a -1 dBFS sine at bin 101, with the held-sample
    noise and the noise at isum during the trials drawn from a generator seeded
    by the run's seed."""
    amplitude = MIDDLE * 10 ** (LEVEL_DBFS / 20)
    frequency = SIGNAL_BIN * SAMPLE_RATE / RECORD
    times = np.arange(RECORD) / SAMPLE_RATE

    def source(time):
        return MIDDLE + amplitude * np.sin(2 * np.pi * frequency * time)

    generator = np.random.default_rng(seed)
    return model.convert(source, times, generator, before=-1 / SAMPLE_RATE)


def report(parameters, model, seed):
    held_noise = np.array(parameters["held_noise_estimate"]) / LSB
    trial_noise = np.array(parameters["trial_noise_estimate"]) / LSB
    tau_ns = np.array(parameters["tau"]) * 1e9
    residue = max(np.max(np.abs(parameters["rise_fraction"])), np.max(np.abs(parameters["fall_fraction"])))
    dnl = ramp_dnl(model)
    codes = sine_codes(model, seed)
    lines = [
        ("input_tau_max_ns", np.max(tau_ns)),
        ("held_gain", parameters["held_gain"]),
        ("held_fit_error_lsb", parameters["held_fit_error_max"] / LSB),
        ("residue_16lsb_step_lsb", 16 * residue),
        ("held_noise_lsb_estimate_from_noise", np.max(held_noise)),
        ("comparator_noise_lsb_estimate_from_noise", parameters["comparator_noise_estimate"] / LSB),
        ("trial_noise_lsb_estimate_from_noise", np.max(trial_noise)),
        ("comparator_offset_lsb", model.comparator.offset / LSB),
        ("ladder_full_scale_lsb", parameters["ladder_full_scale"] / LSB),
        ("dnl_worst_lsb", measures.worst(dnl)),
        ("dnl_lsb", np.max(np.abs(dnl))),
        ("sine_code_min", codes.min()),
        ("sine_code_max", codes.max()),
        ("sndr_db", measures.sndr_db(codes, SIGNAL_BIN)),
    ]
    return [f"{name} = {value:.6g}" for name, value in lines]


def main():
    try:
        setting = spice.Setting()
        parameters = blocks.measure(setting)
        model = blocks.build(parameters)
        lines = report(parameters, model, setting.seed)
    except (spice.SpiceError, measures.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
