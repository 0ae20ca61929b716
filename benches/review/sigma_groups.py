"""Untrimmed Vref sigma with mismatch on one device group at a time, schematic, tt.

Every group gets a copy of cells/ with mm_ok=0 on each device outside it, and
the mismatch bench runs on that copy through benches/review/sigma_groups.toml.
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
CELLS = ["vref_core", "vref_startup", "vref_vdet", "vref_lshift", "vref_mux", "vref_buffer"]
CONFIG = "benches/review/sigma_groups.toml"
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "npn13G2", "cap_cmim"}

# group of each device, by cell and instance; the first match wins
GROUPS = [
    ("npn", "vref_core", r"XQ[12]\w*"),
    ("tops", "vref_core", r"XMT\w+"),
    ("cascodes", "vref_core", r"XMC\w+|XMNC|XMPC\d"),
    ("amplifier", "vref_core", r"XMF[AB]|XMS[AB]2?|XMP[AB]|XML[AB]|XMSR|XMNR|XMNT|XCC"),
    ("resistors", "vref_core", r"XR|XN\d"),
    ("startup_mux", "vref_startup", r".*"),
    ("startup_mux", "vref_mux", r".*"),
    ("rest", "vref_vdet|vref_lshift|vref_buffer", r".*"),
]
ORDER = ["npn", "amplifier", "tops", "cascodes", "resistors", "startup_mux", "rest"]
WHOLE = "all"


def group_of(cell, instance):
    for group, cells, pattern in GROUPS:
        if re.fullmatch(cells, cell) and re.fullmatch(pattern, instance, re.I):
            return group
    raise RuntimeError(f"{cell}: {instance} belongs to no group")


def switch_off(text, cell_file, keep):
    """The file with mm_ok=0 on every kit device whose group is not `keep`."""
    lines = text.splitlines()
    counts = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        body, _, comment = line.partition("$")
        model = next((word for word in body.split() if word in MODELS), None)
        if model is None:
            continue
        if "mm_ok" in body:
            raise RuntimeError(f"{cell_file}: {words[0]} already sets mm_ok")
        group = group_of(cell_file, words[0])
        counts[group] = counts.get(group, 0) + 1
        if group != keep and keep != WHOLE:
            lines[index] = body.rstrip() + " mm_ok=0" + (" $" + comment if comment else "")
    return "\n".join(lines) + "\n", counts


def write_copies(work, groups):
    devices = {}
    for group in groups + [WHOLE]:
        folder = work / group / "cells"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        for cell in CELLS:
            text, counts = switch_off((ROOT / "cells" / f"{cell}.spice").read_text(), cell, group)
            (folder / f"{cell}.spice").write_text(text)
            if group == WHOLE:
                for name, count in counts.items():
                    devices[name] = devices.get(name, 0) + count
    return devices


def run(work, group, samples, seed, jobs):
    out = work / group / "run"
    command = ["signoff", "sim", CONFIG, "mismatch", "--schematic", "--corner", "tt",
               "--samples", str(samples), "--seed", str(seed), "-D", f"cells={work / group / 'cells'}",
               "--out", str(out), "-j", str(jobs)]
    start = time.time()
    with open(work / group / "run.log", "w") as log:
        status = subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return status, (time.time() - start) / 60


def elapsed(work, group):
    """Minutes from the first sample deck written to the last sample log, for runs already made."""
    folder = work / group / "run" / "spec" / "mismatch"
    decks = [path.stat().st_mtime for path in folder.glob("tt_sample_*/run.sp")]
    logs = [path.stat().st_mtime for path in folder.glob("tt_sample_*/run.log")]
    return (max(logs) - min(decks)) / 60 if decks and logs else None


def figures(work, group):
    """vref_mv of every sample folder, and the samples that printed none."""
    values, missing = {}, []
    folders = sorted((work / group / "run" / "spec" / "mismatch").glob("tt_sample_*"))
    for folder in folders:
        log = folder / "run.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        found = re.findall(r"^vref_mv = (\S+)", text, re.M)
        if found:
            values[folder.name] = float(found[-1])
        else:
            reason = re.search(r"(?im)^.*(timestep too small|zero-current state|error).*$", text)
            missing.append((folder.name, reason[0].strip()[:120] if reason else "no vref_mv in run.log"))
    return values, missing


def sigma(values):
    numbers = list(values)
    mean = sum(numbers) / len(numbers)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="build/analysis_work/sigma_groups")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--groups", default=",".join(ORDER))
    parser.add_argument("--read-only", action="store_true", help="summarise runs already made")
    options = parser.parse_args()
    work = ROOT / options.work
    groups = [group for group in options.groups.split(",") if group]

    if not options.read_only:
        devices = write_copies(work, groups)
        print("kit device lines by group: " + ", ".join(f"{name} {devices.get(name, 0)}" for name in ORDER))

    status = 0
    results = {}
    for group in [WHOLE] + groups:
        if not options.read_only:
            code, minutes = run(work, group, options.samples, options.seed, options.jobs)
        else:
            code, minutes = None, elapsed(work, group)
        # signoff judges its row sigma on every run, and a group whose sigma is a
        # few microvolts reads as a unit error there; only the samples count here
        if code:
            row = re.findall(r"^row sigma.*$", (work / group / "run.log").read_text(errors="replace"), re.M)
            print(f"{group}: signoff sim exited {code}: {row[0] if row else 'no row line, see run.log'}")
        values, missing = figures(work, group)
        results[group] = (values, missing, minutes)

    print(f"\n{'group':<12} {'samples':>8} {'mean mV':>8} {'sigma mV':>9} {'least':>8} {'greatest':>9} {'minutes':>8}")
    for group in groups + [WHOLE]:
        values, missing, minutes = results[group]
        total = len(values) + len(missing)
        if total != options.samples:
            print(f"{group}: {total} sample folders for {options.samples} samples")
            status = 1
        if len(values) < 2:
            print(f"{group:<12} {len(values):>4}/{total:<3} no sigma")
            status = 1
            continue
        mean, spread = sigma(values.values())
        taken = f"{minutes:.1f}" if minutes is not None else "none"
        print(f"{group:<12} {len(values):>4}/{total:<3} {mean:8.2f} {spread:9.3f} {min(values.values()):8.2f} "
              f"{max(values.values()):9.2f} {taken:>8}")
        for name, reason in missing:
            print(f"  no figure from {name}: {reason}")
            status = 1

    spreads = [sigma(results[group][0].values())[1] for group in groups if len(results[group][0]) > 1]
    if len(spreads) == len(groups) and len(results[WHOLE][0]) > 1:
        whole = sigma(results[WHOLE][0].values())[1]
        rss = math.sqrt(sum(value ** 2 for value in spreads))
        print(f"\nroot sum of squares of the groups: {rss:.3f} mV; whole circuit, every group on: {whole:.3f} mV")
        print(f"each sigma of {options.samples} samples has a standard error near "
              f"{100 / math.sqrt(2 * (options.samples - 1)):.0f}%")
        for group in groups:
            share = sigma(results[group][0].values())[1] ** 2 / rss ** 2
            print(f"  {group:<12} {100 * share:5.1f}% of the summed variance")
    if status:
        print("FAILED: a run stopped or a sample gave no figure")
    return status


if __name__ == "__main__":
    sys.exit(main())
