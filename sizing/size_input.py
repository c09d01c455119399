# ##############################################################################
# size_input.py  first-cut sizes of the input mirror and track switch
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
SOURCE_CAP = 2e-12
HELD_CAP = 0.5e-12
TAU_LIMIT = 30e-9
MIRROR_RATIO_SIGMA = 0.5e-2
MIRROR_OFFSET_LSB = 0.3
PEDESTAL_PAIR_LSB = 0.3
NOISE_LSB = 0.2
PEDESTAL_UNIT = 1e-6            # the current that dahlix_bias sinks from ib_ped
LINE_SETTLE = 1.0e-6            # wake-up share of the pedestal gate line

# ==============================================================================
# Mirror devices
# ==============================================================================
MIRROR_LENGTH = 2.0
MIRROR_WIDTHS = (20.0, 30.0, 40.0, 60.0, 80.0)
PEDESTAL_COUNTS = (4, 5, 6, 7, 8)
WIRE_CAP = 0.05e-12


def tracking_tau(corner, pedestal, width):
    """Time constant of iin and gd at zero input, switch closed."""
    point = gmid.at_current("nfet_01v8", corner, MIRROR_LENGTH, pedestal / width)
    gate = point["cgg_per_um"] * width
    held = max(HELD_CAP, gate)
    transconductance = point["gm_id"] * pedestal
    return (SOURCE_CAP + gate + held + WIRE_CAP) / transconductance, point


def choose_mirror():
    """Largest device whose gate stays inside C_gh, then the smallest pedestal that meets tau."""
    width = max(w for w in MIRROR_WIDTHS
                if gmid.at_current("nfet_01v8", "tt", MIRROR_LENGTH, 1e-7)["cgg_per_um"] * w
                <= 0.8 * HELD_CAP)
    for count in PEDESTAL_COUNTS:
        pedestal = count * PEDESTAL_UNIT
        if max(tracking_tau(corner, pedestal, width)[0] for corner in CORNERS) <= TAU_LIMIT:
            return count, width
    raise SystemExit("no pedestal in the list meets the tracking time constant")


# ==============================================================================
# Pedestal units
# ==============================================================================
PEDESTAL_GEOMETRIES = ((2.0, 2.0), (4.0, 4.0), (8.0, 8.0))


def pedestal_unit(count):
    """Largest 1 uA unit whose gate line still settles in its wake-up share."""
    best = None
    for width, length in PEDESTAL_GEOMETRIES:
        point = gmid.at_current("pfet_01v8", "tt", length, PEDESTAL_UNIT / width)
        line = (2 * count + 1) * point["cgg_per_um"] * width
        settle = 5 * line / (point["gm_id"] * PEDESTAL_UNIT)
        pair = math.sqrt(2) * gmid.mismatch_sigma("pfet_01v8", width * count, length) / 100
        row = {"w": width, "l": length, "line_pf": line * 1e12, "settle_us": settle * 1e6,
               "pair_lsb": pair * count * PEDESTAL_UNIT / LSB, "gm_id": point["gm_id"]}
        if settle <= LINE_SETTLE:
            best = row
    return best


# ==============================================================================
# Track switch
# ==============================================================================
SWITCH_LENGTH = 0.15


def switch_overdrive(corner, pedestal, width):
    """Gate at the supply, source at the input device's full-scale VGS (body effect left out)."""
    point = gmid.at_current("nfet_01v8", corner, MIRROR_LENGTH, (FULL_SCALE + pedestal) / width)
    switch = gmid.at_current("nfet_01v8", corner, SWITCH_LENGTH, 1e-6)
    return SUPPLY[corner] - point["vgs"] - switch["vth"]


# ==============================================================================
# Report
# ==============================================================================

def main():
    count, width = choose_mirror()
    pedestal = count * PEDESTAL_UNIT
    print(f"pedestal        {count} units, {pedestal * 1e6:.1f} uA")
    print(f"mirror device   W = {width:.0f} um, L = {MIRROR_LENGTH:.0f} um")

    print("\ncorner    tau_ns  gm/ID  kTC_lsb  switch_ov_V")
    for corner in CORNERS:
        tau, point = tracking_tau(corner, pedestal, width)
        transconductance = point["gm_id"] * pedestal
        held = max(HELD_CAP, point["cgg_per_um"] * width)
        noise = math.sqrt(BOLTZMANN * KELVIN[corner] / held) * transconductance / LSB
        overdrive = switch_overdrive(corner, pedestal, width)
        print(f"{corner:8s}  {tau * 1e9:6.1f}  {point['gm_id']:5.1f}  {noise:7.3f}  {overdrive:11.3f}")

    ratio = math.sqrt(2) * gmid.mismatch_sigma("nfet_01v8", width, MIRROR_LENGTH, pedestal) / 100
    _, point = tracking_tau("tt", pedestal, width)
    print(f"\nmirror ratio sigma      {ratio * 100:.2f} %   (budget {MIRROR_RATIO_SIGMA * 100:.1f} %)")
    print(f"mirror offset at I_p    {ratio * pedestal / LSB:.2f} LSB (budget {MIRROR_OFFSET_LSB} LSB)")

    unit = pedestal_unit(count)
    if unit is None:
        raise SystemExit("no pedestal unit settles its gate line in time")
    print(f"pedestal unit           W = {unit['w']:.0f} um, L = {unit['l']:.0f} um, gm/ID {unit['gm_id']:.1f}")
    print(f"pedestal gate line      {unit['line_pf']:.1f} pF, 5 tau = {unit['settle_us']:.2f} us")
    print(f"pedestal pair sigma     {unit['pair_lsb']:.2f} LSB (budget {PEDESTAL_PAIR_LSB} LSB)")
    print(f"kT/C budget             {NOISE_LSB} LSB rms")


if __name__ == "__main__":
    main()
