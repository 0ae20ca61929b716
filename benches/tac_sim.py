#!/usr/bin/env python3
"""Icarus runs of the test-access controller: the protocol testbench and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DESIGN = RTL / "vref_tac.sv"

# testbench, the figures it prints
BENCHES = {
    "vref_tac_tb": ["failures"],
    "vref_tac_reset_tb": ["unknown_outputs", "wrong_outputs"],
}


class BenchError(Exception):
    pass


def figures(text, names):
    """The last value printed as 'name = integer' for each name; a missing one is an error."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\d+)\s*", line)
        if match and match.group(1) in names:
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def simulate(top, work):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top,
         str(DESIGN), str(RTL / f"{top}.sv")], work / f"{top}.compile.log")
    return run(["vvp", "-n", str(image)], work / f"{top}.log")


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "tac" / "sim"))
    work.mkdir(parents=True, exist_ok=True)

    results = {}
    for top, names in BENCHES.items():
        output = simulate(top, work)
        for line in output.splitlines():
            if not re.fullmatch(r"\s*\w+ = \d+\s*", line):
                print(f"{top}: {line}", file=sys.stderr)
        results.update(figures(output, names))

    # A known but wrong output after reset is a protocol failure; the reset
    # row counts only the unknown bits.
    print(f"failures = {results['failures'] + results['wrong_outputs']}")
    print(f"unknown_outputs = {results['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"tac_sim: {error}", file=sys.stderr)
        sys.exit(1)
