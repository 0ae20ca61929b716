#!/usr/bin/env python3
"""Trim to 750 mV at 27 C, then the box temperature coefficient over -40 to 125 C."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from vref import box, spice, trim  # noqa: E402
from vref.macro import (BITS, INPUTS, check_core, deck, kit_osdi, netlist, required_file, top_and_extra,  # noqa: E402,F401
                        set_code, work_folder)

TARGET_MV = 750.0
TEMPS_C = np.arange(-40.0, 126.0, 5.0)
PROBES = ["v(vref)", "v(xtop.vb)", "v(xtop.ptat)"]


def note(text):
    print(f"tc: {text}", file=sys.stderr)


def forced_code():
    """The code in $SIGNOFF_CODE, or None where it is unset."""
    text = os.environ.get("SIGNOFF_CODE", "").strip()
    if not text:
        return None
    value = float(text)
    if not value.is_integer() or not 0 <= value < 2 ** BITS:
        raise ValueError(f"SIGNOFF_CODE is {text}, not a code from 0 to {2 ** BITS - 1}")
    return int(value)


def main():
    header = required_file("SIGNOFF_HEADER")
    cells = required_file("SIGNOFF_NETLIST")
    folder = work_folder()
    models = kit_osdi()
    top, extra = top_and_extra(ROOT, sys.argv[1:])
    note(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, work folder {folder}")

    # The OSDI models must be loaded before the decks are read, so they go in a
    # start-up file beside the decks, built on the one that signoff provides.
    spice.spiceinit(folder, models)
    body = netlist(header, cells, extra, top)

    # deck 1, once for each code that the search asks for, at 27 C
    def measure(code):
        name = f"tc_code{code:02d}.txt"
        control = [*set_code(code), "dc temp 27 27 1", f"wrdata {name} {' '.join(PROBES)}"]
        path = spice.write_deck(folder / f"tc_code{code:02d}.sp", deck(f"tc bench, code {code} at 27 C", body, control))
        spice.run(path, [name])
        data = spice.read_wrdata(folder / name, PROBES, rows=1)
        if data["scale"][0] != 27:
            raise RuntimeError(f"{name} was simulated at {data['scale'][0]} C, not 27 C")
        check_core(f"code {code} at 27 C", data)
        vref_mv = 1e3 * data["v(vref)"][0]
        note(f"code {code}: {vref_mv:.3f} mV")
        return vref_mv

    # A review run may force the code (--at code=N); the sign-off run searches.
    forced = forced_code()
    if forced is None:
        code, vref27 = trim.search_code(measure, TARGET_MV, BITS)
    else:
        code, vref27 = forced, measure(forced)
    note(f"code {code} gives {vref27:.3f} mV")

    # deck 2: that code over temperature
    # At reltol 1e-4 the 5 C sweep stops 26 uV short at 55 C and every later
    # point keeps that error, so the sweep runs at 1e-6 (design note "Slope
    # step in Vref(T) near 55 C").
    control = [*set_code(code), "option reltol=1e-6", "dc temp -40 125 5", f"wrdata tc_sweep.txt {' '.join(PROBES)}",
               "dc temp 27 27 1", f"wrdata tc_room.txt {' '.join(PROBES)}"]
    path = spice.write_deck(folder / "tc_sweep.sp", deck(f"tc bench, code {code} from -40 to 125 C", body, control))
    spice.run(path, ["tc_sweep.txt", "tc_room.txt"])

    sweep = spice.read_wrdata(folder / "tc_sweep.txt", PROBES, rows=len(TEMPS_C))
    room = spice.read_wrdata(folder / "tc_room.txt", PROBES, rows=1)
    if not np.allclose(sweep["scale"], TEMPS_C) or room["scale"][0] != 27:
        raise RuntimeError("the temperature sweep did not run over the expected points")
    check_core(f"code {code} over temperature", sweep)
    check_core(f"code {code} at 27 C", room)

    # Both decks hold the same circuit and seed, so 27 C must agree. A gap means
    # the second run drew other mismatch or settled elsewhere.
    gap = abs(1e3 * room["v(vref)"][0] - vref27)
    if gap > 0.05:
        raise RuntimeError(f"27 C differs by {gap:.3f} mV between the two decks")

    order = np.argsort(np.append(sweep["scale"], 27.0), kind="stable")
    temps = np.append(sweep["scale"], 27.0)[order]
    volts = np.append(sweep["v(vref)"], room["v(vref)"])[order]
    coefficient = box.tc_ppm(temps, volts)
    note(f"vref from {1e3 * volts.min():.3f} to {1e3 * volts.max():.3f} mV over temperature")

    print(f"code = {code}")
    print(f"vref27_mv = {vref27:.4f}")
    print(f"tc_ppm = {coefficient:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        note(f"failed: {error}")
        sys.exit(1)
