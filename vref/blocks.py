"""Block runs that feed the model, and decks of the compiled model itself."""

import re
from pathlib import Path

import numpy as np

from vref import macro, model_fit, spice

CORE_PROBES = ["v(vref)", "v(xtop.vbe1)", "v(xtop.vb)", "v(xtop.ptat)"]
TEST_PROBES = ["v(atest)", "v(vref)", "v(xtop.vbe1)"]
MODEL_PROBES = ["v(vref)", "v(atest)", "i(viref)"]
SWITCH_VOLTS = 1e-4
UNIT_VOLTS = 0.1


def bench_setup(root):
    """What the model and tester benches start from, each checked.

    Returns the kit header, the netlist, the work folder, vref_top, the core's
    schematic and the corner's supply, and writes the folder's .spiceinit with
    the kit's models and the compiled model (make model).
    """
    header = macro.required_file("SIGNOFF_HEADER")
    cells = macro.required_file("SIGNOFF_NETLIST")
    folder = macro.work_folder()
    vdd = macro.nominal_supply()
    top = Path(root) / "cells" / "vref_top.spice"
    schematic = Path(root) / "cells" / "vref_core.spice"
    osdi = Path(root) / "build" / "model" / "vref.osdi"
    for path in (top, schematic):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    if not osdi.is_file():
        raise RuntimeError(f"{osdi} is missing: build it with make model")
    spice.spiceinit(folder, [*macro.kit_osdi(), osdi])
    return header, cells, folder, top, schematic, vdd


def schematic_devices(schematic):
    """The rppd unit and the five trim switches as the core's schematic draws them.

    Returns (unit, switches): the parameter text of the unit's rppd and, from
    bit 0, the model and parameter text of each switch.
    """
    text = Path(schematic).read_text()
    body = re.search(r"(?ims)^\.subckt\s+vref_core_r1\s.*?^\.ends", text)
    unit = body and re.search(r"(?im)^X\S+\s+\S+\s+\S+\s+\S+\s+rppd\s+([^$\n]*?)\s*(\$.*)?$", body[0])
    if not unit:
        raise ValueError(f"{schematic} has no rppd unit in vref_core_r1")
    switches = []
    for bit in range(model_fit.SWITCHES):
        line = re.search(rf"(?im)^XN{bit}\s+n{bit}\s+t{bit}\s+\S+\s+vss\s+(sg13_hv_nmos)\s+([^$\n]*?)\s*(\$.*)?$", text)
        if not line:
            raise ValueError(f"{schematic} has no trim switch XN{bit} on t{bit}")
        switches.append((line[1], line[2]))
    return unit[1], switches


def devices_deck(header, schematic, temps_c, supplies, tnom_c=model_fit.TNOM_C):
    """One rppd unit and the five switches, gates at vdda, over temperature and supply.

    Each switch carries a small drain voltage, as in the core, where a switch
    that shorts its segment has well under a millivolt across it.
    """
    unit, switches = schematic_devices(schematic)
    lines = [
        "model block run: rppd unit and trim switches",
        f".include {header}",
        "Vdev vdda 0 dc {vdd}",
        f"Vunit unit 0 dc {UNIT_VOLTS}",
        f"XRU unit 0 0 rppd {unit}",
    ]
    for bit, (model, sizes) in enumerate(switches):
        lines += [f"Vs{bit} s{bit} 0 dc {SWITCH_VOLTS}", f"XN{bit} s{bit} vdda 0 0 {model} {sizes}"]
    names = ["ru"] + [f"ron{bit}" for bit in range(model_fit.SWITCHES)]
    measures = [f"let ru = {UNIT_VOLTS} / (-i(vunit))"]
    measures += [f"let ron{bit} = {SWITCH_VOLTS} / (-i(vs{bit}))" for bit in range(model_fit.SWITCHES)]
    low, high, step = _sweep(temps_c)
    lines += [
        "", ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc temp {low:g} {high:g} {step:g}", *measures, f"wrdata devices_temp.txt {' '.join(names)}",
        f"option temp={tnom_c:g}",
    ]
    low, high, step = _sweep(supplies)
    lines += [f"dc vdev {low:g} {high:g} {step:g}", *measures, f"wrdata devices_vdd.txt {' '.join(names)}",
              ".endc", ".end"]
    return "\n".join(lines), names


def _sweep(values):
    """Start, stop and step of an evenly spaced sweep."""
    points = np.asarray(values, dtype=float)
    if len(points) == 1:
        return points[0], points[0], 1.0
    steps = np.diff(points)
    if np.any(steps <= 0) or not np.allclose(steps, steps[0]):
        raise ValueError("a sweep must rise in equal steps")
    return points[0], points[-1], steps[0]


def run_devices(folder, header, schematic, temps_c, supplies, vdd_nom, tnom_c=model_fit.TNOM_C):
    """Resistor unit and switch parameters from their block run, the temperature sweep at vdd_nom."""
    text, names = devices_deck(header, schematic, temps_c, supplies, tnom_c)
    path = spice.write_deck(Path(folder) / "devices.sp", text)
    spice.run(path, ["devices_temp.txt", "devices_vdd.txt"])
    by_temp = spice.read_wrdata(Path(folder) / "devices_temp.txt", names, rows=len(temps_c))
    by_supply = spice.read_wrdata(Path(folder) / "devices_vdd.txt", names, rows=len(supplies))
    if not np.allclose(by_temp["scale"], temps_c) or not np.allclose(by_supply["scale"], supplies):
        raise RuntimeError("the device run did not sweep the expected points")
    switches = [f"ron{bit}" for bit in range(model_fit.SWITCHES)]
    temps = np.asarray(temps_c, dtype=float)
    if len(temps) == 1:
        # one temperature: values at tnom only
        if not np.isclose(temps[0], tnom_c):
            raise ValueError(f"a single device point must lie at {tnom_c} C")
        parameters = {"ru0": float(by_temp["ru"][0])}
        parameters |= {name: float(by_temp[name][0]) for name in switches}
        if any(value <= 0 for value in parameters.values()):
            raise RuntimeError("a device resistance came out zero or negative")
        return parameters
    parameters = model_fit.fit_resistor(temps, by_temp["ru"], tnom_c)
    parameters |= model_fit.fit_switches(temps, np.column_stack([by_temp[name] for name in switches]),
                                         by_supply["scale"], np.column_stack([by_supply[name] for name in switches]),
                                         tnom_c, vdd_nom)
    return parameters


def buffer_control(label):
    """Control lines that read atest with the buffer on, vbe1 selected and then vref.

    Written to LABEL_vbe1.txt and LABEL_vref.txt at 27 C.
    """
    return [
        *macro.set_inputs(buf_en=True, sel_vbe1=True),
        "dc temp 27 27 1", f"wrdata {label}_vbe1.txt {' '.join(TEST_PROBES)}",
        *macro.set_inputs(sel_vbe1=False, sel_vref=True),
        "dc temp 27 27 1", f"wrdata {label}_vref.txt {' '.join(TEST_PROBES)}",
        *macro.set_inputs(sel_vref=False, buf_en=False),
    ]


def read_buffer(folder, label):
    """Buffer parameters from the two test-path points."""
    at_vbe1 = spice.read_wrdata(Path(folder) / f"{label}_vbe1.txt", TEST_PROBES, rows=1)
    at_vref = spice.read_wrdata(Path(folder) / f"{label}_vref.txt", TEST_PROBES, rows=1)
    levels = [at_vbe1["v(xtop.vbe1)"][0], at_vref["v(vref)"][0]]
    offsets = [at_vbe1["v(atest)"][0] - levels[0], at_vref["v(atest)"][0] - levels[1]]
    return model_fit.fit_buffer(levels, offsets), levels, offsets


def model_netlist(header, card, name="vref_fit"):
    """The compiled model on the macro's ports, pd aside, in the shared harness."""
    lines = macro.harness(header, [], f"NTOP {macro.MODEL_PORTS} {name}") + [card, ""]
    lines += [f"V{input_name} {input_name}_s 0 dc 0" for input_name in macro.INPUTS]
    return "\n".join(lines)
