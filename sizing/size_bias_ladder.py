#!/usr/bin/env python3
# ##############################################################################
# size_bias_ladder.py  first-cut sizes of the ladder and bias
# ##############################################################################
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LSB = 62.5e-9
UNITS = 255

# ==============================================================================
# budgets
# ==============================================================================

UNIT_SIGMA_MAX = 1.6      # % of one unit, DNL budget
MASTER_SIGMA_MAX = 0.3    # % of full scale, master against its units
CHAIN_SIGMA_MAX = 0.25    # % from iref to the master
LINE_TAU_MAX = 600e-9     # gate line with the master alone
BOOST_RATIO = 2           # boost current over master current

UNIT_W, UNIT_L = 0.42, 18
SINK_W, SINK_L = 4, 20    # bias unit, bottom device of a self-cascode pair
SINK_CURRENT = 0.125e-6
REFERENCE = 1e-6


def table_sigma(device, w, l, current):
    """sigma(dI/I) of one device in % from the tabulated row, else the Pelgrom fit."""
    for row in gmid.mismatch_table():
        if row[0] == device and math.isclose(row[1], w) and math.isclose(row[2], l) \
                and math.isclose(row[3], current):
            return float(row[5])
    return gmid.mismatch_sigma(device, w, l, current)


def main():
    # ==========================================================================
    # unit
    # ==========================================================================
    unit_sigma = table_sigma("pfet_01v8", UNIT_W, UNIT_L, LSB)
    print(f"unit W/L {UNIT_W}/{UNIT_L} um, {UNIT_W * UNIT_L:.1f} um2, sigma {unit_sigma:.2f} % "
          f"(budget {UNIT_SIGMA_MAX} %)")
    print(f"{'corner':<9}{'gm/ID':>8}{'VSG':>8}{'VDSAT':>8}{'gds/ID':>9}{'Cgg fF':>9}")
    unit = {}
    for corner in CORNERS:
        point = gmid.at_current("pfet_01v8", corner, UNIT_L, LSB / UNIT_W, width=UNIT_W)
        unit[corner] = point
        print(f"{corner:<9}{point['gm_id']:>8.2f}{point['vgs']:>8.3f}{2 / point['gm_id']:>8.3f}"
              f"{point['gds_id']:>9.4f}{point['cgg_per_um'] * UNIT_W * 1e15:>9.1f}")

    # ==========================================================================
    # master and gate line
    # ==========================================================================
    # Smallest power of two meeting both the random budget and the line's time constant
    print()
    print(f"{'master':>7}{'I_M uA':>8}{'sigma %':>9}{'C_line pF':>11}{'tau ns':>8}")
    chosen = None
    for master in (8, 16, 32, 64, 128):
        current = master * LSB
        sigma = unit_sigma * math.sqrt(1 / master + 1 / UNITS)
        line = (UNITS + master) * unit["tt"]["cgg_per_um"] * UNIT_W
        tau = line / (unit["tt"]["gm_id"] * current)
        print(f"{master:>7}{current * 1e6:>8.2f}{sigma:>9.3f}{line * 1e12:>11.2f}{tau * 1e9:>8.0f}")
        if chosen is None and sigma <= MASTER_SIGMA_MAX and tau <= LINE_TAU_MAX:
            chosen = master
    boost = BOOST_RATIO * chosen
    line = (UNITS + chosen + boost) * unit["tt"]["cgg_per_um"] * UNIT_W
    tau = line / (unit["tt"]["gm_id"] * (chosen + boost) * LSB)
    print(f"master {chosen} units, boost {boost} units, tau with boost {tau * 1e9:.0f} ns at tt")

    # ==========================================================================
    # bias chain
    # ==========================================================================
    sink_sigma = table_sigma("nfet_01v8", SINK_W, SINK_L, SINK_CURRENT)
    reference = round(REFERENCE / SINK_CURRENT)
    master_sinks = round(chosen * LSB / SINK_CURRENT)
    chain = sink_sigma * math.sqrt(1 / reference + 1 / master_sinks)
    print()
    print(f"bias unit {SINK_W}/{SINK_L} um at {SINK_CURRENT * 1e9:.0f} nA, sigma {sink_sigma:.2f} % "
          f"(Pelgrom fit, pessimistic for long devices)")
    print(f"iref diode {reference} units, master sink {master_sinks} units, "
          f"chain sigma {chain:.2f} % (budget {CHAIN_SIGMA_MAX} %, the seeded run decides)")

    # ==========================================================================
    # headroom at ss_cold
    # ==========================================================================
    vdd, isum = 1.62, 0.45
    vdsat = 2 / unit["ss_cold"]["gm_id"]
    print()
    print(f"ss_cold: {vdd - isum:.2f} V from avdd to isum, unit VDSAT about {vdsat:.2f} V, "
          f"{vdd - isum - vdsat:.2f} V left for the cascode and switch")


if __name__ == "__main__":
    main()
