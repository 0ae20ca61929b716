"""R3 at its count and one step (two units, one in R1) either side, tc bench at tt.

Each variant is a copy of the project under build/r3sweep/ whose vref_core has
its R1, R2 and R3 strings rewritten; the copies run in parallel.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
WORK = ROOT / "build" / "r3sweep"
SIZES = [64, 32, 16, 8, 4, 2, 1]
BLOCK = re.compile(r"(?ms)^\* R1 = .*?(?=^\* amplifier followers)")


def string(name, top, bottom, units):
    """A series string of `units` unit resistors from the core's binary sub-strings."""
    parts = []
    left = units
    for size in SIZES:
        if left >= size:
            parts.append(size)
            left -= size
    lines = []
    for index, size in enumerate(parts):
        start = top if index == 0 else f"{name.lower()}{chr(96 + index)}"
        end = bottom if index == len(parts) - 1 else f"{name.lower()}{chr(97 + index)}"
        lines.append(f"X{name}{chr(65 + index)} {start} {end} vss vref_core_r{size}")
    return lines


def counts(text):
    match = re.search(r"^\* R1 = (\d+) units, R3 = (\d+) units, R2 = (\d+) units", text, re.M)
    if not match:
        raise RuntimeError("vref_core has no '* R1 = ... units' line")
    return tuple(int(value) for value in match.groups())


def variant(r3, r2):
    folder = WORK / f"r3_{r3}"
    shutil.rmtree(folder, ignore_errors=True)
    for part in ("cells", "benches", "vref", "signoff"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__", "pending"))
    core = folder / "cells" / "vref_core.spice"
    lines = [f"* R1 = {r3 // 2} units, R3 = {r3} units, R2 = {r2} units"]
    lines += string("R1", "vbe1", "vss", r3 // 2) + string("R3", "vb", "vss", r3) + string("R2", "vb", "ptat", r2)
    text, found = BLOCK.subn("\n".join(lines) + "\n\n", core.read_text())
    if found != 1:
        raise RuntimeError("the resistor block of vref_core was not found")
    core.write_text(text)
    return folder


def main():
    _, r3, r2 = counts((ROOT / "cells" / "vref_core.spice").read_text())
    runs = {}
    for count in (r3 - 2, r3, r3 + 2):
        folder = variant(count, r2)
        runs[count] = subprocess.Popen(["signoff", "sim", "signoff/vref.toml", "tc", "--corner", "tt", "--schematic", "-j", "1"],
                                       cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(f"R2 = {r2} units; tc bench at tt")
    print(f"{'R3 units':>8} {'R3/R2':>6} {'code':>5} {'vref27 mV':>10} {'tc ppm/C':>9}")
    failed = False
    for count, process in runs.items():
        output = process.communicate()[0]
        figures = dict(re.findall(r"(\w+)=([-\d.e+]+)", output.split("\n")[0]))
        if process.returncode or "tc_ppm" not in figures:
            print(f"{count:8d}  failed: {output.strip().splitlines()[0] if output.strip() else 'no output'}")
            failed = True
            continue
        mark = "  (design)" if count == r3 else ""
        print(f"{count:8d} {count / r2:6.2f} {figures['code']:>5} {float(figures['vref27_mv']):10.2f} "
              f"{float(figures['tc_ppm']):9.2f}{mark}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
