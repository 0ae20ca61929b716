"""Decks of the whole macro (vref_top in the shared harness) for command benches."""

import os
from pathlib import Path

import numpy as np

BITS = 5
CORE_ON_V = 0.030
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
INPUTS = ["trim0", "trim1", "trim2", "trim3", "trim4", "sel_vref", "sel_vbe1", "sel_ptat", "buf_en", "pd"]
TOP_PORTS = "vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd"
# The model describes the running reference and has no pd pin.
MODEL_PORTS = "vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en"


def required_file(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    if not Path(value).is_file():
        raise RuntimeError(f"{name} names {value}, which is not a file")
    return Path(value).resolve()


def work_folder():
    if not os.environ.get("SIGNOFF_DIR") or not Path(os.environ["SIGNOFF_DIR"]).is_dir():
        raise RuntimeError("SIGNOFF_DIR is not set or is not a folder")
    return Path(os.environ["SIGNOFF_DIR"]).resolve()


def top_and_extra(root, names):
    """vref_top, and the schematic cells named on a command bench's command line.

    A configuration that draws only some of the blocks names the others'
    schematics there, since its netlist does not hold them.
    """
    top = Path(root) / "cells" / "vref_top.spice"
    extra = [(Path(root) / name).resolve() for name in names]
    for path in (top, *extra):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    return top, extra


def nominal_supply():
    """The corner's vdda from $SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD", "").strip()
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"SIGNOFF_VDD is {text!r}, not a supply in V") from None
    if not 2.0 < value < 4.0:
        raise RuntimeError(f"SIGNOFF_VDD is {value} V, outside the macro's range")
    return value


def kit_osdi():
    """The kit's compiled device models, which must be loaded before a deck is read."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return [folder / name for name in KIT_OSDI]


def harness(header, includes, instance):
    """Kit header, cells, the harness loads, one instance on the macro's ports and the supplies."""
    lines = [
        f".include {header}",
        *[f".include {path}" for path in includes],
        f".include {Path.cwd() / 'benches' / 'harness.sp'}",
        instance,
        "Vsup vsup 0 dc {vdd}",
        "Vddd vddd 0 {vddd}",
    ]
    return lines


def netlist(header, cells, extra, top):
    lines = harness(header, [cells, *extra, top], f"XTOP {TOP_PORTS} vref_top") + [
        "",
        "* without rshunt the -40 C point of the sweep takes minutes to converge",
        "* klu: the KLU solver; the tester bench at tt took 1690 s against 2335 s with",
        "* Sparse 1.3, with the same figures (design note \"Run time of the sign-off\")",
        ".option reltol=1e-4 rshunt=1e12 klu",
        "",
        "* digital inputs, all low until the control section sets the code",
    ]
    lines += [f"V{name} {name}_s 0 dc 0" for name in INPUTS]
    return "\n".join(lines)


def set_code(code):
    """Control lines that put a trim code on the sources; `high` holds vddd."""
    return [f"alter vtrim{bit} dc = {'$&high' if code >> bit & 1 else '0'}" for bit in range(BITS)]


def set_inputs(**levels):
    """Control lines that set named digital inputs high (True) or low (False)."""
    unknown = sorted(set(levels) - set(INPUTS))
    if unknown:
        raise ValueError(f"no digital input named {', '.join(unknown)}")
    return [f"alter v{name} dc = {'$&high' if high else '0'}" for name, high in levels.items()]


def deck(title, body, control):
    lines = [title, body, "", ".control", "set wr_singlescale", "set wr_vecnames", "let high = @vddd[dc]"]
    return "\n".join(lines + control + [".endc", ".end"])


def check_core(label, data):
    """Raise when a point sits in the zero-current state."""
    swing = data["v(xtop.vb)"] - data["v(xtop.ptat)"]
    off = swing <= CORE_ON_V
    if np.any(off):
        raise RuntimeError(f"{label}: the core is off (vb - ptat {1e3 * swing[off].min():.1f} mV)")
