#!/usr/bin/env python3
"""Fit the Verilog-A model from block runs and compare it with the core over -40 to 125 C."""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from vref import blocks, macro, model_fit, spice, trim  # noqa: E402

TARGET_MV = 750.0
TEMPS_C = np.arange(-40.0, 126.0, 5.0)
SUPPLIES = (2.5, 3.6)
DEVICE_SUPPLIES = np.round(np.arange(2.5, 3.65, 0.1), 2)
CORE_PROBES = blocks.CORE_PROBES + ["i(viref)"]


def note(text):
    print(f"model: {text}", file=sys.stderr)


def read_points(folder, names, probes, rows):
    return [spice.read_wrdata(folder / name, probes, rows=rows) for name in names]


def main():
    started = time.monotonic()
    header, cells, folder, top, schematic, vdd = blocks.bench_setup(ROOT)
    note(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, work folder {folder}")

    body = macro.netlist(header, cells, [], top)

    # trim search at 27 C, as in the tc bench
    def measure(code):
        name = f"core_code{code:02d}.txt"
        control = [*macro.set_code(code), "dc temp 27 27 1", f"wrdata {name} {' '.join(CORE_PROBES)}"]
        path = spice.write_deck(folder / f"core_code{code:02d}.sp",
                                macro.deck(f"model bench, core at code {code}, 27 C", body, control))
        spice.run(path, [name])
        data = spice.read_wrdata(folder / name, CORE_PROBES, rows=1)
        if data["scale"][0] != 27:
            raise RuntimeError(f"{name} was simulated at {data['scale'][0]} C, not 27 C")
        macro.check_core(f"code {code} at 27 C", data)
        note(f"code {code}: {1e3 * data['v(vref)'][0]:.3f} mV")
        return 1e3 * data["v(vref)"][0]

    code, vref27 = trim.search_code(measure, TARGET_MV, macro.BITS)
    note(f"code {code} gives {vref27:.3f} mV")

    # core block run: temperature, supply and the test path at that code
    probes = " ".join(CORE_PROBES)
    supply_names = [f"core_vdd{index}.txt" for index in range(len(SUPPLIES))]
    # reltol 1e-6 as in the tc bench: at 1e-4 the sweep carries a 26 uV error from 55 C up
    control = [*macro.set_code(code), "option reltol=1e-6", "dc temp -40 125 5", f"wrdata core_sweep.txt {probes}",
               "dc temp 27 27 1", f"wrdata core_room.txt {probes}", *blocks.buffer_control("buffer")]
    for name, supply in zip(supply_names, SUPPLIES):
        control += [f"alter vsup dc = {supply}", "dc temp 27 27 1", f"wrdata {name} {probes}"]
    path = spice.write_deck(folder / "core_sweep.sp",
                            macro.deck(f"model bench, core at code {code} over temperature and supply", body, control))
    spice.run(path, ["core_sweep.txt", "core_room.txt", "buffer_vbe1.txt", "buffer_vref.txt", *supply_names])
    sweep = spice.read_wrdata(folder / "core_sweep.txt", CORE_PROBES, rows=len(TEMPS_C))
    room, *by_supply = read_points(folder, ["core_room.txt", *supply_names], CORE_PROBES, 1)
    if not np.allclose(sweep["scale"], TEMPS_C) or any(point["scale"][0] != 27 for point in [room, *by_supply]):
        raise RuntimeError("the core run did not sweep the expected points")
    macro.check_core(f"code {code} over temperature", sweep)
    for point in [room, *by_supply]:
        macro.check_core(f"code {code} at 27 C", point)
    gap = abs(1e3 * room["v(vref)"][0] - vref27)
    if gap > 0.05:
        raise RuntimeError(f"27 C differs by {gap:.3f} mV between the search and the sweep")

    # fit
    vbe1, vb, ptat = sweep["v(xtop.vbe1)"], sweep["v(xtop.vb)"], sweep["v(xtop.ptat)"]
    parameters = {"tnom": model_fit.TNOM_C, "vdd_nom": vdd}
    parameters |= model_fit.fit_core(TEMPS_C, vbe1, vb, ptat)
    supplies = [vdd, *SUPPLIES]
    offsets = [point["v(xtop.vb)"][0] - point["v(xtop.vbe1)"][0] for point in [room, *by_supply]]
    order = np.argsort(supplies)
    parameters |= model_fit.fit_offset_supply(np.array(supplies)[order], np.array(offsets)[order])
    parameters |= blocks.run_devices(folder, header, schematic, TEMPS_C, DEVICE_SUPPLIES, vdd)
    buffer, levels, buffer_offsets = blocks.read_buffer(folder, "buffer")
    parameters |= buffer
    card = model_fit.model_card("vref_fit", parameters)
    residual_vbe = np.abs(model_fit.vbe_curve(parameters, TEMPS_C) - vbe1).max()
    residual_dvbe = np.abs(model_fit.dvbe_curve(parameters, TEMPS_C) - (vbe1 - ptat)).max()

    # model over the same points
    model_body = blocks.model_netlist(header, card)
    probes = " ".join(blocks.MODEL_PROBES)
    control = [*macro.set_code(code), "dc temp -40 125 5", f"wrdata model_sweep.txt {probes}"]
    for name, supply in zip(supply_names, SUPPLIES):
        control += [f"alter vsup dc = {supply}", "dc temp 27 27 1", f"wrdata model_{name} {probes}"]
    path = spice.write_deck(folder / "model_sweep.sp",
                            macro.deck(f"model bench, model at code {code}", model_body, control))
    spice.run(path, ["model_sweep.txt", *[f"model_{name}" for name in supply_names]])
    model = spice.read_wrdata(folder / "model_sweep.txt", blocks.MODEL_PROBES, rows=len(TEMPS_C))
    model_by_supply = read_points(folder, [f"model_{name}" for name in supply_names], blocks.MODEL_PROBES, 1)
    if not np.allclose(model["scale"], TEMPS_C):
        raise RuntimeError("the model run did not sweep the expected points")

    # comparison
    core_mv, model_mv = 1e3 * sweep["v(vref)"], 1e3 * model["v(vref)"]
    error = float(np.abs(model_mv - core_mv).max())
    iref_error = float(100 * np.abs(model["i(viref)"] / sweep["i(viref)"] - 1).max())
    line_core = 1e3 * (by_supply[1]["v(vref)"][0] - by_supply[0]["v(vref)"][0])
    line_model = 1e3 * (model_by_supply[1]["v(vref)"][0] - model_by_supply[0]["v(vref)"][0])
    with open(folder / "model_compare.txt", "w") as table:
        table.write("temp_c core_mv model_mv\n")
        for temp, core_value, model_value in zip(TEMPS_C, core_mv, model_mv):
            table.write(f"{temp:.1f} {core_value:.4f} {model_value:.4f}\n")
    note(f"buffer offset {1e3 * buffer_offsets[0]:.3f} mV at {1e3 * levels[0]:.1f} mV, "
         f"{1e3 * buffer_offsets[1]:.3f} mV at {1e3 * levels[1]:.1f} mV")
    note(f"model card:\n{card}")

    print(f"error_mv = {error:.4f}")
    print(f"code = {code}")
    print(f"vref27_mv = {vref27:.4f}")
    print(f"iref_error_pct = {iref_error:.4f}")
    print(f"line_core_mv = {line_core:.4f}")
    print(f"line_model_mv = {line_model:.4f}")
    print(f"vbe_residual_mv = {1e3 * residual_vbe:.4f}")
    print(f"dvbe_residual_mv = {1e3 * residual_dvbe:.4f}")
    for key in sorted(parameters):
        if key not in ("tnom", "vdd_nom"):
            print(f"{key} = {parameters[key]:.6g}")
    print(f"run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        note(f"failed: {error}")
        sys.exit(1)
