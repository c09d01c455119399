# ##############################################################################
# gmid.py  lookups in the swept device tables
# ##############################################################################
import functools
import os

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
COLUMNS = ("w_um", "l_um", "vgs", "id_per_um", "gm_id", "gds_id", "cgg_per_um", "vth")


@functools.lru_cache(maxsize=None)
def table(device, corner):
    path = os.path.join(TABLES, f"{device}_{corner}.csv")
    return np.loadtxt(path, delimiter=",", skiprows=2)


def curve(device, corner, length, width=1.0):
    rows = table(device, corner)
    rows = rows[np.isclose(rows[:, 0], width) & np.isclose(rows[:, 1], length)]
    if len(rows) == 0:
        raise ValueError(f"no {device} sweep at {corner}, w = {width}, l = {length}")
    return rows


# ==============================================================================
# gm/ID lookup
# ==============================================================================

def lookup(device, corner, length, gm_id, width=1.0):
    """id per um, vgs, gds/id, cgg per um and vth at one gm/ID (strong side of the peak)."""
    rows = curve(device, corner, length, width)
    peak = np.argmax(rows[:, 4])
    rows = rows[peak:][::-1]
    if not rows[0, 4] <= gm_id <= rows[-1, 4]:
        raise ValueError(f"gm/ID {gm_id} outside {rows[0, 4]:.3g} to {rows[-1, 4]:.3g}")
    at = lambda column: float(np.interp(gm_id, rows[:, 4], rows[:, column]))
    return {"id_per_um": np.exp(np.interp(gm_id, rows[:, 4], np.log(rows[:, 3]))),
            "vgs": at(2), "gds_id": at(5), "cgg_per_um": at(6), "vth": at(7)}


def at_current(device, corner, length, id_per_um, width=1.0):
    """gm/ID, vgs, gds/id, cgg per um and vth at one current density."""
    rows = curve(device, corner, length, width)
    x = np.log(rows[:, 3])
    at = lambda column: float(np.interp(np.log(id_per_um), x, rows[:, column]))
    return {"gm_id": at(4), "vgs": at(2), "gds_id": at(5), "cgg_per_um": at(6), "vth": at(7)}


# ==============================================================================
# mismatch
# ==============================================================================

@functools.lru_cache(maxsize=None)
def mismatch_table():
    text = np.genfromtxt(os.path.join(TABLES, "mismatch.csv"), delimiter=",", skip_header=2, dtype=None,
                         encoding=None)
    return [tuple(row) for row in text]


def pelgrom(device, current):
    """A in %um from sigma(dI/I) = A / sqrt(W L), fitted at the tabulated current nearest to current."""
    rows = [row for row in mismatch_table() if row[0] == device]
    nearest = min({row[3] for row in rows}, key=lambda level: abs(np.log(level / current)))
    area = np.array([row[1] * row[2] for row in rows if row[3] == nearest])
    sigma = np.array([row[5] for row in rows if row[3] == nearest])
    return float(np.sum(sigma / np.sqrt(area)) / np.sum(1 / area))


def mismatch_sigma(device, w, l, current=1e-6):
    """One device's sigma(dI/I) in percent."""
    return pelgrom(device, current) / np.sqrt(w * l)


# ==============================================================================
# inverter delay
# ==============================================================================

def inverter_delay(corner, wn, load_ff):
    """Mean of the two propagation delays in ns, interpolated in load."""
    rows = np.genfromtxt(os.path.join(TABLES, "inverter_delay.csv"), delimiter=",", skip_header=2,
                         dtype=None, encoding=None)
    rows = [row for row in rows if row[0] == corner and np.isclose(row[1], wn)]
    if not rows:
        raise ValueError(f"no inverter with wn = {wn} at {corner}")
    loads = np.array([row[3] for row in rows], dtype=float)
    delays = np.array([0.5 * (row[4] + row[5]) for row in rows])
    return float(np.interp(load_ff, loads, delays))
