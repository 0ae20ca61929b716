"""Temperature coefficient by the box method."""

import numpy as np


def tc_ppm(temps_c, vref):
    """Box-method coefficient in ppm/C over the whole range given.

    Vref may be in any unit, as the result is relative to its mean.
    """
    try:
        temps = np.asarray(temps_c, dtype=float)
        volts = np.asarray(vref, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("temperatures and voltages must be numbers") from None

    # input checks
    if temps.ndim != 1 or volts.ndim != 1:
        raise ValueError("temperatures and voltages must be flat sequences")
    if len(temps) != len(volts):
        raise ValueError(f"{len(temps)} temperatures against {len(volts)} voltages")
    if len(temps) < 3:
        raise ValueError(f"the box method needs at least 3 points, got {len(temps)}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(volts))):
        raise ValueError("NaN or infinite value in the curve")
    if np.any(np.diff(temps) <= 0):
        raise ValueError("temperatures must be strictly increasing")
    if np.any(volts <= 0):
        raise ValueError("voltages must be positive")

    spread = volts.max() - volts.min()
    return float(spread / (volts.mean() * (temps[-1] - temps[0])) * 1e6)
