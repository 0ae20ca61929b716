"""Writes doc/vref_temperature.png, vref_trim.png, vref_startup.png, vref_psrr.png, vref_model.png and vref_release.png from the last `signoff run signoff/vref.toml` (extracted core).

Run from the project root after the sign-off run: python3 doc/plots.py
While designing, --sim reads the single-bench runs of `signoff sim signoff/vref.toml BENCH`
instead, and plot names on the command line (temperature, trim, startup, psrr, model, release) limit
it to those.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIGNOFF_RUN = "build/signoff/vref"
SIM_RUN = "build/signoff/vref.sim.{bench}"
CORNERS = ["tt", "slow_cold", "fast_hot"]
# each corner's process and supply
LABELS = {"tt": "tt, 3.3 V", "slow_cold": "ss, wcs passives, 2.5 V", "fast_hot": "ff, bcs passives, 3.6 V"}
TEMPS = {"tt": "27 C", "slow_cold": "-40 C", "fast_hot": "125 C"}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RAMPS_US = [10, 1000]


class Missing(Exception):
    pass


class Run:
    """The run folders of one bench; the root may hold {bench} for single-bench runs."""

    def __init__(self, root):
        self.root = root

    def folder(self, bench, corner, **conditions):
        # signoff names a run's folder after its corner and conditions, with
        # every character outside [\w.+-] turned into an underscore
        name = "_".join([corner, *(f"{key}_{value}" for key, value in conditions.items())])
        return Path(self.root.format(bench=bench)) / "spec" / bench / name

    def table(self, bench, corner, file, **conditions):
        path = self.folder(bench, corner, **conditions) / file
        if not path.is_file():
            command = "signoff run signoff/vref.toml" if self.root == SIGNOFF_RUN else f"signoff sim signoff/vref.toml {bench}"
            raise Missing(f"{path} is missing: run {command} first")
        return np.loadtxt(path, skiprows=1, ndmin=2)

    def source(self, bench, view="extracted core"):
        if self.root == SIGNOFF_RUN:
            return f"{bench} bench, signoff run signoff/vref.toml, {view} (doc/plots.py)"
        return f"{bench} bench, {self.root.format(bench=bench)}, {view} (doc/plots.py)"


def figure(run, bench, title, view="extracted core"):
    drawing, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    drawing.text(0.99, 0.01, run.source(bench, view), ha="right", va="bottom", fontsize=7, color="0.4")
    return drawing, axes


def save(drawing, path):
    drawing.tight_layout(rect=(0, 0.03, 1, 1))
    drawing.savefig(path)
    plt.close(drawing)
    print(path)


def temperature(run, out):
    sweeps = {corner: run.table("tc", corner, "tc_sweep.txt") for corner in CORNERS}
    drawing, axes = figure(run, "tc", "Vref over temperature at the trimmed code, three corners (extracted core)")
    for corner, table in sweeps.items():
        axes.plot(table[:, 0], table[:, 1] * 1e3, color=COLOURS[corner], label=LABELS[corner])
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.legend(fontsize=8)
    save(drawing, out / "vref_temperature.png")


def trim(run, out):
    codes = {corner: run.table("trim", corner, "trim_codes.txt") for corner in CORNERS}
    drawing, axes = figure(run, "trim", "Vref against trim code, three corners at their temperature (extracted core)")
    for corner, table in codes.items():
        axes.plot(table[:, 0], table[:, 1], ".-", color=COLOURS[corner], label=f"{LABELS[corner]}, {TEMPS[corner]}")
    axes.axvline(16, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlim(0, 31)
    axes.set_xticks(range(0, 32, 4))
    axes.set_xlabel("trim code (16 untrimmed)")
    axes.set_ylabel("Vref (mV)")
    axes.legend(fontsize=8)
    save(drawing, out / "vref_trim.png")


def startup(run, out):
    waves = {(corner, ramp): run.table("startup", corner, "startup_wave.txt", ramp_us=ramp)
             for corner in CORNERS for ramp in RAMPS_US}
    drawing, panels = plt.subplots(1, 2, figsize=(6, 3.6), dpi=100, sharey=True)
    drawing.suptitle("Start-up at code 16 from a supply ramp, three corners (extracted core)", fontsize=10)
    drawing.text(0.99, 0.01, run.source("startup"), ha="right", va="bottom", fontsize=7, color="0.4")

    # the 10 us ramp has settled well before 40 us at every corner
    spans = {10: ("10 us ramp", 40.0, "us", 1e6), 1000: ("1 ms ramp", 1.2, "ms", 1e3)}
    for axes, ramp in zip(panels, RAMPS_US):
        name, end, unit, scale = spans[ramp]
        for corner in CORNERS:
            table = waves[(corner, ramp)]
            shown = table[:, 0] * scale <= end
            time = table[shown, 0] * scale
            axes.plot(time, table[shown, 1], color=COLOURS[corner], label=f"Vref, {corner}")
            axes.plot(time, table[shown, 2], color=COLOURS[corner], linestyle="--", linewidth=0.8)
        axes.set_title(f"{name} (vdda dashed)", fontsize=9)
        axes.set_xlim(0, end)
        axes.set_xlabel(f"time from the ramp's start ({unit})")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("voltage (V)")
    panels[0].legend(fontsize=7, loc="center right")
    save(drawing, out / "vref_startup.png")


def psrr(run, out):
    sweeps = {corner: run.table("psrr", corner, "psrr_sweep.txt") for corner in CORNERS}
    drawing, axes = figure(run, "psrr", "Supply rejection at Vref, code 16, three corners (extracted core)")
    for corner, table in sweeps.items():
        axes.semilogx(table[:, 0], table[:, 1], color=COLOURS[corner], label=f"{LABELS[corner]}, {TEMPS[corner]}")
    axes.axvline(10e3, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.legend(fontsize=8)
    save(drawing, out / "vref_psrr.png")


def model(run, out):
    table = run.table("model", "tt", "model_compare.txt")
    temps, core, fitted = table[:, 0], table[:, 1], table[:, 2]
    error = np.abs(fitted - core).max()
    title = f"Model against the extracted core at tt, largest difference {error:.2f} mV"
    drawing, axes = figure(run, "model", title, "extracted core and Verilog-A model")
    axes.plot(temps, core, color="tab:blue", label="extracted core")
    axes.plot(temps, fitted, color="tab:orange", linestyle="--", label="Verilog-A model")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.legend(fontsize=8)
    save(drawing, out / "vref_model.png")


def release(run, out):
    # pd rises at 5 us and falls 20 us later in the deck
    falls_us = 25.0
    waves = {corner: run.table("pdown", corner, "pdown_wave.txt", pulse_us=20) for corner in CORNERS}
    drawing, axes = figure(run, "pdown", "Release from a 20 us power-down at code 16, three corners (extracted core)")
    for corner, table in waves.items():
        time = table[:, 0] * 1e6 - falls_us
        shown = time >= -30
        axes.plot(time[shown], table[shown, 1] * 1e3, color=COLOURS[corner], label=f"{LABELS[corner]}, {TEMPS[corner]}")
    pd = waves["tt"]
    time = pd[:, 0] * 1e6 - falls_us
    shown = time >= -30
    axes.plot(time[shown], pd[shown, 2] / pd[:, 2].max() * 100, color="0.5", linestyle="--", linewidth=0.8,
              label="pd (high drawn at 100 mV)")
    axes.set_xlabel("time from pd's fall (us)")
    axes.set_ylabel("Vref (mV)")
    axes.legend(fontsize=7, loc="center right")
    save(drawing, out / "vref_release.png")


PLOTS = {"temperature": temperature, "trim": trim, "startup": startup, "psrr": psrr, "model": model,
         "release": release}


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a run of signoff/vref.toml")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (default all)")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--run", default=SIGNOFF_RUN, help=f"run folder, may hold {{bench}} (default {SIGNOFF_RUN})")
    source.add_argument("--sim", action="store_const", const=SIM_RUN, dest="run", help=f"same as --run {SIM_RUN}")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    options = parser.parse_args()
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    run, out = Run(options.run), Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in options.plots or PLOTS:
        try:
            PLOTS[name](run, out)
        except Missing as error:
            failed.append(f"{name}: {error}")
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
