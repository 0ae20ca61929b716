"""Datasheet plots from the last `signoff run signoff/vref.toml` (extracted core).

Writes doc/vref_temperature.png from the tc bench's sweeps at each corner.
Run from the project root after the sign-off run: python3 doc/plots.py
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUN = Path("build/signoff/vref/spec/tc")
CORNERS = ["tt", "slow_cold", "fast_hot"]
# each corner's process and supply, swept over the whole temperature range
LABELS = {"tt": "tt, 3.3 V", "slow_cold": "ss, wcs passives, 2.5 V", "fast_hot": "ff, bcs passives, 3.6 V"}


def sweep(corner):
    path = RUN / corner / "tc_sweep.txt"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run signoff first")
    table = np.loadtxt(path, skiprows=1)
    return table[:, 0], table[:, 1] * 1e3


def main():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        temps, millivolts = sweep(corner)
        axes.plot(temps, millivolts, label=LABELS[corner])
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title("Vref over temperature at the trimmed code (extracted core)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig("doc/vref_temperature.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
