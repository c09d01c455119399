# ============================================================================
# ladder.py  DNL of the current ladder from its bit weights
# ============================================================================

import math
import re
import sys

BITS = 8
CODES = 2 ** BITS
WEIGHT = re.compile(r"^\s*weight(\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class LadderError(Exception):
    pass


def read_weights(path):
    """Bit weights in LSB, bit 0 first, from the lines 'weightK = value' of a bench log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LadderError(f"cannot read {path}: {error.strerror}") from error
    found = {}
    for bit, value in WEIGHT.findall(text):
        bit = int(bit)
        if bit >= BITS or bit in found:
            raise LadderError(f"{path}: weight{bit} is out of range or repeated")
        try:
            found[bit] = float(value)
        except ValueError as error:
            raise LadderError(f"{path}: weight{bit} = {value} is not a number") from error
        if not math.isfinite(found[bit]):
            raise LadderError(f"{path}: weight{bit} = {value} is not finite")
    missing = [bit for bit in range(BITS) if bit not in found]
    if missing:
        raise LadderError(f"{path}: no weight for bits {missing}")
    return [found[bit] for bit in range(BITS)]


def transfer(weights):
    """Current of every code, built from the bit weights."""
    return [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(CODES)]


def endpoint_lsb(weights):
    lsb = sum(weights) / (CODES - 1)
    if lsb <= 0:
        raise LadderError(f"the full scale {sum(weights):g} is not positive")
    return lsb


def dnl(weights):
    """DNL of codes 1 to 255 in endpoint LSB."""
    levels, lsb = transfer(weights), endpoint_lsb(weights)
    return [(levels[code] - levels[code - 1]) / lsb - 1 for code in range(1, CODES)]


def inl(weights):
    """INL of codes 0 to 255 in endpoint LSB."""
    levels, lsb = transfer(weights), endpoint_lsb(weights)
    return [level / lsb - code for code, level in enumerate(levels)]


def worst(values):
    return max(values, key=abs)


def unit_sigma(weights):
    """Relative sigma of one unit, estimated from how far each bit is from its share.

    A bit of n units has a relative error of sigma / sqrt(n), and scaling by the
    endpoint LSB takes one degree of freedom, hence BITS - 1.
    """
    lsb = endpoint_lsb(weights)
    squares = sum(2 ** bit * (weight / (2 ** bit * lsb) - 1) ** 2 for bit, weight in enumerate(weights))
    return math.sqrt(squares / (BITS - 1))


def figures(weights):
    dnl_worst = worst(dnl(weights))
    return [f"full_scale_lsb = {sum(weights):.5f}",
            f"dnl_worst_lsb = {dnl_worst:.5f}",
            f"inl_lsb = {abs(worst(inl(weights))):.5f}",
            f"unit_sigma_pct = {100 * unit_sigma(weights):.4f}",
            f"dnl_lsb = {abs(dnl_worst):.5f}"]


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.ladder LOG", file=sys.stderr)
        return 2
    try:
        lines = figures(read_weights(arguments[0]))
    except LadderError as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
