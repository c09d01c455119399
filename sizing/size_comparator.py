#!/usr/bin/env python3
# ##############################################################################
# size_comparator.py  diode, latch and offset estimates for dahlix_comparator
# ##############################################################################
import numpy as np

import gmid

CORNERS = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
I_B = 1e-6
LSB = 62.5e-9
C_OTHER = 150e-15

DIODE = (8, 2)        # pfet w, l of both diodes and both mirrors
COPY = (4, 2)         # pfet clamp sense copy on isum
LATCH = (1, 2)        # nfet latch pair
UNIT = (1, 4)         # nfet sink unit at I_b/32


def device(kind, corner, size, current):
    w, length = size
    point = gmid.at_current(f"{kind}_01v8", corner, length, current / w)
    point["gm"] = point["gm_id"] * current
    point["cgg"] = point["cgg_per_um"] * w
    return point


# ==============================================================================
# isum settling
# ==============================================================================

print(f"{'corner':<8} {'gm/ID':>6} {'V(isum)':>8} {'C_isum':>8} {'tau':>7}")
for corner, vdd in CORNERS.items():
    diode = device("pfet", corner, DIODE, I_B)
    copy = device("pfet", corner, COPY, I_B / 2)
    c_isum = C_OTHER + 2 * diode["cgg"] + copy["cgg"]
    print(f"{corner:<8} {diode['gm_id']:6.1f} {vdd - diode['vgs']:7.2f}V "
          f"{c_isum * 1e15:6.0f}fF {c_isum / diode['gm'] * 1e9:5.1f}ns")

# ==============================================================================
# offset budget at tt
# ==============================================================================

# Each mirror ratio holds two devices; the latch pair and the two sinks of 32 and
# 33 units act on I_b directly.
pair = np.sqrt(2) * gmid.mismatch_sigma("pfet_01v8", *DIODE, I_B)
latch = np.sqrt(2) * gmid.mismatch_sigma("nfet_01v8", *LATCH, I_B)
unit = gmid.mismatch_sigma("nfet_01v8", *UNIT, I_B / 32)
sinks = unit * np.sqrt(1 / 32 + 1 / 33)
terms = {"isum mirror": pair, "ref mirror": pair, "latch pair": latch, "sinks": sinks}
total = np.sqrt(sum(value ** 2 for value in terms.values()))

print()
for name, value in terms.items():
    print(f"{name:<12} {value:5.2f} %  {value / 100 * I_B / LSB:5.2f} LSB")
print(f"{'total':<12} {total:5.2f} %  {total / 100 * I_B / LSB:5.2f} LSB sigma")
