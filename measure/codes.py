# ============================================================================
# codes.py  output codes and the figures made from them
# ============================================================================

import numpy as np

LSB = 62.5e-9
FULL_SCALE_CODES = 256
CODE_BITS = [f"code{bit}" for bit in range(7, -1, -1)]


class CodeError(Exception):
    pass


class NotSettled(CodeError):
    """The run ended before the codes settled; bound is a lower bound on the wake time."""

    def __init__(self, message, bound, error):
        super().__init__(message)
        self.bound = bound
        self.error = error


def logic_level(wave, vdd):
    """1 above vdd/2, 0 below; a sample within 10 % of vdd of the middle is undecided."""
    high = wave > 0.6 * vdd
    low = wave < 0.4 * vdd
    if np.any(~(high | low)):
        return None
    return high.astype(int)


def stored_codes(waves, vdd):
    """(time, code) of every frame that raised valid, read in the middle of the pulse."""
    time = waves["time"]
    valid = waves["valid"] > 0.5 * vdd
    rises = np.flatnonzero(~valid[:-1] & valid[1:]) + 1
    falls = np.flatnonzero(valid[:-1] & ~valid[1:]) + 1

    result = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        middle = 0.5 * (time[rise] + time[later[0]])
        index = np.searchsorted(time, middle)
        bits = []
        for name in CODE_BITS:
            level = logic_level(waves[name][index:index + 1], vdd)
            if level is None:
                raise CodeError(f"{name} is between levels at {middle * 1e9:.1f} ns")
            bits.append(int(level[0]))
        code = int("".join(str(bit) for bit in bits), 2)
        result.append((float(time[rise]), code))
    return result


def corrected_error(codes, levels, ends=(0, -1)):
    """Largest code error in LSB after endpoint correction.

    The line through the (level, code) points at the two indices in ends is
    taken as the converter's own transfer, and each code is mapped back
    through it.
    """
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.size != levels.size or codes.size < 3:
        raise CodeError(f"{codes.size} codes for {levels.size} levels")
    check_unclipped(codes)

    low, high = ends
    if levels[high] <= levels[low]:
        raise CodeError("the end levels do not rise")
    slope = (codes[high] - codes[low]) / (levels[high] - levels[low])
    if slope <= 0:
        raise CodeError("the end codes do not rise")
    corrected = levels[low] + (codes - codes[low]) / slope
    return float(np.max(np.abs(corrected - levels)))


def endpoint_errors(code_low, code_high, level_low, level_high):
    """Offset at the low level and gain error over full scale, both in LSB."""
    check_unclipped([code_low, code_high])
    offset = code_low - level_low
    slope = (code_high - code_low) / (level_high - level_low)
    gain_error = (slope - 1.0) * FULL_SCALE_CODES
    return float(offset), float(gain_error)


def check_unclipped(codes):
    """A code at either end of the range hides how far the converter is off."""
    for code in codes:
        if code <= 0 or code >= FULL_SCALE_CODES - 1:
            raise CodeError(f"code {int(code)} is at the end of the range")


def sleep_reference(codes, sleep):
    """Median of the codes stored before power-down."""
    before = [code for time, code in codes if time < sleep]
    if len(before) < 2:
        raise CodeError(f"{len(before)} codes before power-down, 2 needed for the reference")
    return float(np.median(before))


def reset_error(codes, sleep):
    """First code after the reset release less the code settled before power-down."""
    reference = sleep_reference(codes, sleep)
    return float(codes[0][1] - reference)


def wake_time(codes, sleep, release, tolerance=1):
    """Time from release to the first code after which every code stays within
    tolerance of the code the converter gave before it was put to sleep."""
    reference = sleep_reference(codes, sleep)
    after = [(time, code) for time, code in codes if time > release]
    if any(sleep <= time <= release for time, _ in codes):
        raise CodeError("a code was stored during power-down")
    if not after:
        raise CodeError("no code was stored after the release")

    inside = [abs(code - reference) <= tolerance for _, code in after]
    if not inside[-1]:
        # A settled code can only come after the last one stored, so the time
        # to that code is a lower bound on the wake time.
        last_time, last_code = after[-1]
        raise NotSettled(f"not settled at the end of the run: last code {last_code}, "
                         f"reference {reference:g}", last_time - release, last_code - reference)
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return float(after[first][0] - release)
