#!/usr/bin/env python3
"""Die temperature read through the test path at -40, 27, 85 and 125 C, calibrated at 27 C."""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from vref import macro, model_fit, spice, tester  # noqa: E402

CODE = 16
TEMPS_C = (-40.0, 27.0, 85.0, 125.0)
# The sweeps start hot and run down: a fresh operating point at -40 C took
# about 8500 Newton iterations at tt, and the whole sweep from 125 C 3700.
SWEEP_C = (125, -40, -1)
PROBES = ["v(atest)", "v(xtop.vbe1)", "v(xtop.vb)", "v(xtop.ptat)"]
CHANNELS = {"vbe1": ("sel_vbe1", "v(xtop.vbe1)"), "ptat": ("sel_ptat", "v(xtop.ptat)")}

# The testpath row holds atest within 2 mV of the selected node, and vbe1 and
# ptat lie some 100 mV apart, so 10 mV tells a channel that was never
# selected from one that was.
FOLLOW_MV = 10.0


def note(text):
    print(f"dietemp: {text}", file=sys.stderr)


def control():
    """Both channels in turn, buffer on, each swept over temperature."""
    start, stop, step = SWEEP_C
    # the tc bench's reltol, since at 1e-4 a sweep stopped 26 uV short of Vref from 55 C up
    lines = [*macro.set_code(CODE), "option reltol=1e-6"]
    for channel, (select, _) in CHANNELS.items():
        lines += macro.set_inputs(buf_en=True, **{other: other == select for other, _ in CHANNELS.values()})
        lines += [f"dc temp {start} {stop} {step}", f"wrdata dietemp_{channel}.txt {' '.join(PROBES)}"]
    return lines


def at_temperatures(data, label):
    """The sweep's rows at TEMPS_C, each found exactly once."""
    rows = []
    for temp in TEMPS_C:
        found = np.flatnonzero(np.isclose(data["scale"], temp, rtol=0, atol=1e-6))
        if len(found) != 1:
            raise RuntimeError(f"the {label} sweep holds {len(found)} points at {temp:g} C")
        rows.append(found[0])
    return {name: values[rows] for name, values in data.items()}


def figures(vbe1_mv, ptat_mv):
    """Errors of the procedure and this run's own curvature, from atest readings at TEMPS_C."""
    readings = [{"vbe1": vbe1, "ptat": ptat} for vbe1, ptat in zip(vbe1_mv, ptat_mv, strict=True)]
    if len(readings) != len(TEMPS_C):
        raise ValueError(f"{len(readings)} readings for {len(TEMPS_C)} temperatures")
    room = readings[TEMPS_C.index(tester.CALIBRATION_C)]
    design = tester.calibrate(room.get)
    flat = tester.calibrate(room.get, curvature=0.0)
    errors = [tester.die_temperature(reading.get, design) - temp for reading, temp in zip(readings, TEMPS_C)]
    flat_errors = [tester.die_temperature(reading.get, flat) - temp for reading, temp in zip(readings, TEMPS_C)]
    dvbe = 1e-3 * (np.asarray(vbe1_mv, dtype=float) - np.asarray(ptat_mv, dtype=float))
    result = {
        "error_k": max(map(abs, errors)),
        "error_flat_k": max(map(abs, flat_errors)),
        "c_own": model_fit.fit_dvbe(TEMPS_C, dvbe)["neff_tc"],
        "n_cal": float(np.exp(design.log_ratio)),
    }
    for temp, error, flat_error in zip(TEMPS_C, errors, flat_errors):
        if temp != tester.CALIBRATION_C:
            label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
            result[f"error_{label}_k"] = error
            result[f"error_flat_{label}_k"] = flat_error
    return result


def main():
    started = time.monotonic()
    header = macro.required_file("SIGNOFF_HEADER")
    cells = macro.required_file("SIGNOFF_NETLIST")
    folder = macro.work_folder()
    vdd = macro.nominal_supply()
    models = macro.kit_osdi()
    top, extra = macro.top_and_extra(ROOT, sys.argv[1:])
    note(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')} at {vdd:g} V, "
         f"seed {os.environ.get('SIGNOFF_SEED', 'none')}, work folder {folder}")
    spice.spiceinit(folder, models)

    # one deck, two sweeps
    body = macro.netlist(header, cells, extra, top)
    path = spice.write_deck(folder / "dietemp.sp",
                            macro.deck(f"die temperature bench, vbe1 and ptat through the buffer, code {CODE}",
                                       body, control()))
    spice.run(path, [f"dietemp_{channel}.txt" for channel in CHANNELS])

    # readings
    start, stop, step = SWEEP_C
    readings, nodes = {}, {}
    for channel, (_, node) in CHANNELS.items():
        data = spice.read_wrdata(folder / f"dietemp_{channel}.txt", PROBES, rows=(stop - start) // step + 1)
        macro.check_core(f"{channel} selected", data)
        points = at_temperatures(data, channel)
        follow = 1e3 * np.abs(points["v(atest)"] - points[node])
        if follow.max() > FOLLOW_MV:
            raise RuntimeError(f"with {channel} selected atest lies {follow.max():.1f} mV from it")
        readings[channel] = 1e3 * points["v(atest)"]
        nodes[channel] = 1e3 * points[node]
        for temp, value in zip(TEMPS_C, readings[channel]):
            note(f"{channel} reads {value:.4f} mV at {temp:g} C")

    result = figures(readings["vbe1"], readings["ptat"])
    buffer_uv = 1e3 * np.abs((readings["vbe1"] - readings["ptat"]) - (nodes["vbe1"] - nodes["ptat"])).max()
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"c_design = {tester.CURVATURE:g}")
    print(f"buffer_dvbe_uv = {buffer_uv:.2f}")
    print(f"run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, tester.Rejected) as error:
        note(f"failed: {error}")
        sys.exit(1)
