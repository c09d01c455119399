# ##############################################################################
# size_input.py  first-cut sizes of the regulated input path
# ##############################################################################
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLY = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
BOLTZMANN = 1.380649e-23
KELVIN = {"tt": 300.15, "ss_cold": 233.15, "ff_hot": 398.15}

# ==============================================================================
# Budgets
# ==============================================================================
LSB = 62.5e-9
FULL_SCALE = 16e-6
SINE_RMS = 9.46e-6              # input rms of a -1 dBFS sine about mid-scale
SOURCE_CAP = 2e-12
IIN_EXTRA_CAP = 0.2e-12         # cascode drain, pedestal switch, follower gate, wire
TAU_LIMIT = 30e-9
GAIN_SIGMA_LSB = 2.0
OFFSET_SIGMA_LSB = 1.0
NOISE_LSB = 0.2
FOLLOWER_LIMIT = 30e-6
OVERDRIVE_MIN = 0.15
PEDESTAL_HEADROOM = 0.2         # pedestal self-cascode and its pd switch at 6 uA
CHANNEL_GAMMA = 0.7

# ==============================================================================
# Devices
# ==============================================================================
PEDESTAL = 6e-6
MIRROR_LENGTH = 4.0             # nearest swept length to the drawn 3 um
MIRROR_WIDTH = 64.0             # four units of 16 um
MIRROR_AREA = 4 * 16.0 * 3.0
FOLLOWER = (80.0, 0.5)
FOLLOWER_CURRENT = 27e-6
HELD_CAP = 2.9e-12              # MIM plus the held gates, from .noise of the switch
SWITCH_LENGTHS = (0.15, 0.5, 1.0)


def mirror_point(corner, current):
    return gmid.at_current("nfet_01v8", corner, MIRROR_LENGTH, current / MIRROR_WIDTH)


def gate_cap(corner):
    point = mirror_point(corner, PEDESTAL)
    return point["cgg_per_um"] * MIRROR_WIDTH * 3.0 / MIRROR_LENGTH


# ==============================================================================
# Loop
# ==============================================================================
# The follower has a gain near one, so the loop is the integrator at iin
# (g_m of the input device over C_src) and the follower's pole at gd. C_gh
# is lumped onto gd, although the switch partly hides it, so the margin
# printed here is a lower bound.

def crossover(corner, current):
    point = mirror_point(corner, current + PEDESTAL)
    return point["gm_id"] * (current + PEDESTAL) / (SOURCE_CAP + IIN_EXTRA_CAP)


def follower_pole(corner):
    width, length = FOLLOWER
    point = gmid.at_current("nfet_01v8", corner, length, FOLLOWER_CURRENT / width)
    return point["gm_id"] * FOLLOWER_CURRENT / (gate_cap(corner) + HELD_CAP)


def phase_margin(corner, current):
    return 90.0 - math.degrees(math.atan(crossover(corner, current) / follower_pole(corner)))


# ==============================================================================
# Headroom
# ==============================================================================

def iin_voltage(corner, current):
    width, length = FOLLOWER
    follower = gmid.at_current("nfet_01v8", corner, length, FOLLOWER_CURRENT / width)
    return mirror_point(corner, current + PEDESTAL)["vgs"] + follower["vgs"]


def switch_overdrive(corner, length):
    """Body on gd, so the switch keeps its zero-bias threshold."""
    gate = mirror_point(corner, FULL_SCALE + PEDESTAL)["vgs"]
    switch = gmid.at_current("nfet_01v8", corner, length, 1e-6)
    return SUPPLY[corner] - gate - switch["vth"]


# ==============================================================================
# Matching and noise
# ==============================================================================

def ratio_sigma(corner):
    """sigma of the held against the input side, scaled from the fit at 1 uA by gm/ID."""
    reference = gmid.at_current("nfet_01v8", "tt", 2.0, 1e-6 / 8.0)["gm_id"]
    point = mirror_point(corner, FULL_SCALE / 2 + PEDESTAL)
    unit = gmid.mismatch_sigma("nfet_01v8", MIRROR_AREA / MIRROR_LENGTH, MIRROR_LENGTH) / 100
    return math.sqrt(2) * unit * point["gm_id"] / reference


def held_noise(corner):
    """kT/C on gh and the input device's channel noise over the loop bandwidth, in LSB."""
    current = SINE_RMS + PEDESTAL
    transconductance = mirror_point(corner, current)["gm_id"] * current
    thermal = BOLTZMANN * KELVIN[corner]
    sampled = thermal / HELD_CAP * transconductance ** 2
    in_band = thermal * CHANNEL_GAMMA * transconductance * crossover(corner, SINE_RMS)
    return math.sqrt(sampled) / LSB, math.sqrt(in_band) / LSB


# ==============================================================================
# Report
# ==============================================================================

def main():
    print(f"pedestal          {PEDESTAL * 1e6:.0f} uA")
    print(f"mirror pair       4 x 16/3 um a side, {MIRROR_AREA:.0f} um2")
    print(f"follower          W = {FOLLOWER[0]:.0f} um, L = {FOLLOWER[1]} um, {FOLLOWER_CURRENT * 1e6:.0f} uA"
          f" (limit {FOLLOWER_LIMIT * 1e6:.0f} uA)")

    length = next((length for length in SWITCH_LENGTHS
                   if min(switch_overdrive(corner, length) for corner in CORNERS) >= OVERDRIVE_MIN),
                  SWITCH_LENGTHS[-1])
    print(f"track switch      L = {length} um, the shortest with {OVERDRIVE_MIN * 1e3:.0f} mV at every corner")

    print("\ncorner    tau0_ns  pm0_deg  pm16_deg  iin_fs_V  room_V  switch_ov_V")
    for corner in CORNERS:
        tau = 1 / crossover(corner, 0.0)
        room = SUPPLY[corner] - iin_voltage(corner, FULL_SCALE)
        print(f"{corner:8s}  {tau * 1e9:7.1f}  {phase_margin(corner, 0.0):7.1f}  {phase_margin(corner, FULL_SCALE):8.1f}"
              f"  {iin_voltage(corner, FULL_SCALE):8.3f}  {room:6.3f}  {switch_overdrive(corner, length):11.3f}")
        if tau > TAU_LIMIT or room < PEDESTAL_HEADROOM:
            print(f"          misses the tracking or iin headroom budget at {corner}")

    print("\ncorner    ratio_sigma_%  gain_sigma_lsb  kTC_lsb  in_band_lsb  total_lsb")
    for corner in CORNERS:
        sigma = ratio_sigma(corner)
        sampled, in_band = held_noise(corner)
        total = math.hypot(sampled, in_band)
        print(f"{corner:8s}  {sigma * 100:13.2f}  {sigma * FULL_SCALE / LSB:14.2f}  {sampled:7.3f}"
              f"  {in_band:11.3f}  {total:9.3f}")
    print(f"\nbudgets: gain sigma {GAIN_SIGMA_LSB} LSB, offset sigma {OFFSET_SIGMA_LSB} LSB,"
          f" held noise {NOISE_LSB} LSB rms")


if __name__ == "__main__":
    main()
