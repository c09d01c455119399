# ============================================================================
# report.py  bench post-processing entry points
# ============================================================================

import os
import sys

from measure import codes as code_figures
from measure import random_levels as level_draw
from measure.waves import WaveError, read_wrdata

STAIRCASE_LEVELS = [16 * step + 8 for step in range(16)]
ENDPOINT_LEVELS = (8, 232)
SIGNALS = ["valid"] + code_figures.CODE_BITS


def bench_codes(path, vdd):
    return code_figures.stored_codes(read_wrdata(path, SIGNALS), vdd)


def staircase(path, vdd):
    stored = bench_codes(path, vdd)
    if len(stored) < len(STAIRCASE_LEVELS):
        raise code_figures.CodeError(f"{len(stored)} codes stored, "
                                     f"{len(STAIRCASE_LEVELS)} expected")
    values = [code for _, code in stored[:len(STAIRCASE_LEVELS)]]
    lines = [f"code_{index:02d} = {value}" for index, value in enumerate(values)]
    try:
        error = code_figures.corrected_error(values, STAIRCASE_LEVELS)
    except code_figures.CodeError as failure:
        raise code_figures.CodeError(f"{failure} (codes {values})") from failure
    lines.append(f"max_error_lsb = {error:.4f}")
    return lines


def random_levels(path, vdd):
    stored = bench_codes(path, vdd)
    frames = level_draw.FRAME_LEVELS
    if len(stored) < len(frames):
        raise code_figures.CodeError(f"{len(stored)} codes stored, {len(frames)} expected")
    values = [code for _, code in stored[:len(frames)]]

    code_low = values[level_draw.LOW_FRAME]
    code_high = values[level_draw.HIGH_FRAME]
    drawn = values[level_draw.FIRST_RANDOM_FRAME:]
    codes = [code_low, code_high, *drawn]
    levels = [*level_draw.END_LEVELS, *level_draw.LEVELS]
    try:
        error = code_figures.corrected_error(codes, levels, ends=(0, 1))
    except code_figures.CodeError as failure:
        raise code_figures.CodeError(f"{failure} (codes {values})") from failure

    lines = [f"code_low = {code_low}", f"code_high = {code_high}"]
    for index, (code, level) in enumerate(zip(drawn, level_draw.LEVELS)):
        lines += [f"code_{index:02d} = {code}", f"level_{index:02d} = {level:.3f}"]
    lines.append(f"max_error_lsb = {error:.4f}")
    return lines


def endpoints(path, vdd):
    stored = bench_codes(path, vdd)
    if len(stored) < 4:
        raise code_figures.CodeError(f"{len(stored)} codes stored, 4 expected")
    code_low, code_high = stored[1][1], stored[3][1]
    offset, gain_error = code_figures.endpoint_errors(code_low, code_high, *ENDPOINT_LEVELS)
    return [f"code_low = {code_low}",
            f"code_high = {code_high}",
            f"offset_lsb = {offset:.4f}",
            f"gain_error_lsb = {gain_error:.4f}"]


def wakeup(path, vdd, sleep, release):
    """wake_us, or a lower bound on it with wake_settled = 0 when the run ends first."""
    stored = bench_codes(path, vdd)
    try:
        wake, settled, error = code_figures.wake_time(stored, sleep, release), 1, 0.0
    except code_figures.NotSettled as unsettled:
        wake, settled, error = unsettled.bound, 0, unsettled.error
    return [f"reference_code = {code_figures.sleep_reference(stored, sleep):g}",
            f"reset_error_lsb = {code_figures.reset_error(stored, sleep):g}",
            f"wake_settled = {settled}",
            f"end_error_lsb = {error:g}",
            f"wake_us = {wake * 1e6:.4f}"]


BENCHES = {"staircase": staircase, "random_levels": random_levels, "endpoints": endpoints,
           "wakeup": wakeup}


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.report {{{','.join(BENCHES)}}} FILE [SLEEP_S RELEASE_S]",
              file=sys.stderr)
        return 2
    bench, path = arguments[0], arguments[1]
    if "SIGNOFF_VDD" not in os.environ:
        print(f"{bench}: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    extra = [float(value) for value in arguments[2:]]
    try:
        lines = BENCHES[bench](path, vdd, *extra)
    except (WaveError, code_figures.CodeError, TypeError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
