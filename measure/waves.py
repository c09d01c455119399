# ============================================================================
# waves.py  reading ngspice wrdata files
# ============================================================================

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file as a dict: 'time' and each name in order.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns, and every time column must be the same.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from error

    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: expected {2 * len(names)} columns of data, "
                        f"found {table.shape[1]} in {table.shape[0]} rows")

    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise WaveError(f"{path}: vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")

    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves
