"""Vref(T) near 55 C at code 16: the tc bench's own sweep at two tolerances, a 1 C sweep with the core's
branch currents, nodes and device margins, and the kit's devices alone over the same range."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from vref import box, spice  # noqa: E402
from vref.macro import check_core, deck, kit_osdi, netlist, required_file, set_code, work_folder  # noqa: E402

CODE = 16
TIGHT = 1e-6
WIDE_C = np.arange(-40.0, 126.0, 5.0)
FINE_C = np.arange(40.0, 71.0, 1.0)
CORE = ["v(vref)", "v(xtop.vbe1)", "v(xtop.vb)", "v(xtop.ptat)"]
NODES = CORE + ["v(xtop.vg)", "v(xtop.vcas)", "v(xtop.xcore.fa)", "v(xtop.xcore.fb)",
                "v(xtop.xcore.tail)", "v(xtop.xcore.ld)"]
BRANCHES = {"q1": "vbe1", "b": "vb", "r4": "vref", "iref": "iref"}
AMPLIFIER = {"xmpa": ("sg13_hv_nmos", "fa", "tail"), "xmpb": ("sg13_hv_nmos", "fb", "tail"),
             "xmfa": ("sg13_hv_pmos", "vbe1", "fa"), "xmfb": ("sg13_hv_pmos", "vb", "fb")}
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_hv_[np]mos)\b", re.I)


def note(text):
    print(text, file=sys.stderr)


def core_devices(text):
    """(name, model, drain, gate, source) of every MOS in vref_core, lower case."""
    body = re.search(r"(?ims)^\.subckt\s+vref_core\s.*?^\.ends", text)
    if not body:
        raise RuntimeError("vref_core is not in the netlist")
    lines = re.sub(r"\n\+", " ", body[0]).split("\n")
    found = [match.groups() for match in map(MOS.match, lines) if match]
    return [(name.lower(), model.lower(), drain.lower(), gate.lower(), source.lower())
            for name, drain, gate, source, model in found]


def probe(name, model, quantity):
    return f"@n.xtop.xcore.{name}.n{model}[{quantity}]"


def pick(devices, model, gate, channel):
    names = [(name, kind) for name, kind, drain, gate_net, source in devices
             if kind == model and gate_net == gate and channel in (drain, source)]
    if not names:
        raise RuntimeError(f"no {model} with gate {gate} on {channel} in vref_core")
    return names


def role(devices, name, kind, drain, gate, source):
    """What kind of device this is where it may work below saturation by design.

    The extraction swaps drain and source, so a series stack is named as a
    whole, its drain-end section included."""
    if gate in ("t0", "t1", "t2", "t3", "t4"):
        return "trim switch"
    if drain == source:
        return "capacitor"
    if any(other[0] != name and other[1] == kind and other[3] == gate and {other[2], other[4]} & {drain, source}
           for other in devices):
        return "stack section"
    return ""


def second_difference(values):
    return values[2:] - 2 * values[1:-1] + values[:-2]


def cards_deck(header):
    """Each kit device alone at the core's bias: one rppd unit, one npn13G2 unit, the HV pair and follower."""
    return "\n".join([
        "kit devices alone over temperature",
        f".include {header}",
        "Vr r 0 dc 1",
        "XR r 0 0 rppd w=1u l=13.5u",
        "Iq 0 q dc 1.45u",
        "XQ q q 0 0 npn13G2 Nx=1 selft=0",
        "Vdn dn 0 dc 1.5",
        "Vgn gn 0 dc 0.8",
        "XN dn gn 0 0 sg13_hv_nmos w=20u l=10u ng=2",
        "Vsp sp 0 dc 2.1",
        "Vdp dp 0 dc 0",
        "Vgp gp 0 dc 1.315",
        "XP dp gp sp sp sg13_hv_pmos w=20u l=10u ng=2",
        ".option reltol=1e-6",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc temp {FINE_C[0]:g} {FINE_C[-1]:g} 1",
        "wrdata tcstep_cards.txt i(vr) v(q) i(vdn) i(vdp)",
        ".endc",
        ".end",
    ])


def main():
    header = required_file("SIGNOFF_HEADER")
    cells = required_file("SIGNOFF_NETLIST")
    folder = work_folder()
    top = ROOT / "cells" / "vref_top.spice"
    if not top.is_file():
        raise RuntimeError(f"{top} is missing")
    spice.spiceinit(folder, kit_osdi())
    body = netlist(header, cells, [], top)
    devices = core_devices(cells.read_text())

    # deck 1: the tc bench's 5 C sweep at the netlist's reltol and at a tight one,
    # then 55 C from a fresh operating point and stepped from 50 C
    control = [*set_code(CODE),
               "dc temp 55 55 1", "wrdata tcstep_fresh.txt v(vref)",
               "dc temp 50 55 5", "wrdata tcstep_stepped.txt v(vref)",
               "dc temp -40 125 5", f"wrdata tcstep_wide.txt {' '.join(CORE)}",
               f"option reltol={TIGHT:g}",
               "dc temp -40 125 5", f"wrdata tcstep_wide_tight.txt {' '.join(CORE)}"]
    outputs = ["tcstep_fresh.txt", "tcstep_stepped.txt", "tcstep_wide.txt", "tcstep_wide_tight.txt"]
    path = spice.write_deck(folder / "tcstep_wide.sp", deck(f"tcstep bench, code {CODE}, 5 C sweep", body, control))
    spice.run(path, outputs)
    wide = spice.read_wrdata(folder / "tcstep_wide.txt", CORE, rows=len(WIDE_C))
    tight = spice.read_wrdata(folder / "tcstep_wide_tight.txt", CORE, rows=len(WIDE_C))
    fresh = spice.read_wrdata(folder / "tcstep_fresh.txt", ["v(vref)"], rows=1)["v(vref)"][0]
    stepped = spice.read_wrdata(folder / "tcstep_stepped.txt", ["v(vref)"], rows=2)["v(vref)"][1]
    for data in (wide, tight):
        if not np.allclose(data["scale"], WIDE_C):
            raise RuntimeError("the 5 C sweep did not run over -40 to 125 C")
        check_core("5 C sweep", data)

    # deck 2: 1 C sweep at the tight reltol with branch currents and device margins
    branches = {label: pick(devices, "sg13_hv_pmos", "vcas", node) for label, node in BRANCHES.items()}
    amplifier = {label: pick(devices, *role)[0] for label, role in AMPLIFIER.items()}
    currents = [probe(name, kind, "ids") for names in branches.values() for name, kind in names]
    gains = [probe(name, kind, "gm") for name, kind in amplifier.values()]
    margins = [probe(name, kind, quantity) for name, kind, *_ in devices for quantity in ("vds", "vdss")]
    names = NODES + currents + gains + margins
    # device quantities are kept at every point only when saved by name
    control = [*set_code(CODE), f"option reltol={TIGHT:g}", f"save {' '.join(names)}",
               f"dc temp {FINE_C[0]:g} {FINE_C[-1]:g} 1",
               f"wrdata tcstep_fine.txt {' '.join(names)}"]
    path = spice.write_deck(folder / "tcstep_fine.sp", deck(f"tcstep bench, code {CODE}, 1 C sweep", body, control))
    spice.run(path, ["tcstep_fine.txt"])
    fine = spice.read_wrdata(folder / "tcstep_fine.txt", names, rows=len(FINE_C))
    if not np.allclose(fine["scale"], FINE_C):
        raise RuntimeError("the 1 C sweep did not run over 40 to 70 C")
    check_core("1 C sweep", fine)

    # deck 3: the kit's devices alone
    path = spice.write_deck(folder / "tcstep_cards.sp", cards_deck(header))
    spice.run(path, ["tcstep_cards.txt"])
    card_names = ["i(vr)", "v(q)", "i(vdn)", "i(vdp)"]
    cards = spice.read_wrdata(folder / "tcstep_cards.txt", card_names, rows=len(FINE_C))

    # the 5 C sweep at both tolerances
    gap = 1e6 * (wide["v(vref)"] - tight["v(vref)"])
    note(f"5 C sweep at code {CODE}: Vref slope (uV/K) between points, reltol 1e-4 and {TIGHT:g}, and the gap")
    note(f"{'from C':>7} {'to C':>6} {'1e-4':>8} {'tight':>8} {'gap uV':>8}")
    slope = 1e6 * np.diff(wide["v(vref)"]) / 5
    slope_tight = 1e6 * np.diff(tight["v(vref)"]) / 5
    for index in range(len(WIDE_C) - 1):
        if 20 <= WIDE_C[index] <= 80:
            note(f"{WIDE_C[index]:7.0f} {WIDE_C[index + 1]:6.0f} {slope[index]:8.2f} {slope_tight[index]:8.2f} "
                 f"{gap[index + 1]:8.2f}")
    moved = np.flatnonzero(np.abs(gap) > 1)
    step_index = int(np.flatnonzero(WIDE_C == 50)[0])

    # the 1 C sweep: currents in uA, Vref slope and curvature
    vref = 1e6 * fine["v(vref)"]
    current = {label: 1e6 * sum(fine[probe(name, kind, "ids")] for name, kind in names)
               for label, names in branches.items()}
    note(f"\n1 C sweep at reltol {TIGHT:g}: nodes in mV, branch currents in uA, Vref slope in uV/K")
    note(f"{'T C':>4} {'vref':>10} {'vbe1':>9} {'vb':>9} {'ptat':>9} {'vg':>8} {'ld':>8} "
         + " ".join(f"{'i_' + label:>7}" for label in current) + f" {'slope':>7}")
    for index, temp in enumerate(FINE_C):
        rate = (vref[index + 1] - vref[index]) if index + 1 < len(FINE_C) else float("nan")
        volts = [1e3 * fine[name][index] for name in
                 ("v(vref)", "v(xtop.vbe1)", "v(xtop.vb)", "v(xtop.ptat)", "v(xtop.vg)", "v(xtop.xcore.ld)")]
        note(f"{temp:4.0f} {volts[0]:10.4f} {volts[1]:9.3f} {volts[2]:9.3f} {volts[3]:9.3f} {volts[4]:8.2f} "
             f"{volts[5]:8.2f} " + " ".join(f"{values[index]:7.4f}" for values in current.values()) + f" {rate:7.2f}")

    # largest second difference of each quantity against its median: a kink
    # or step shows as a ratio far above a few
    note("\nlargest second difference over the 1 C sweep, against the median of its own")
    series = {name[2:-1].removeprefix("xtop.").removeprefix("xcore."): 1e3 * fine[name] for name in NODES}
    series |= {f"i_{label}": values for label, values in current.items()}
    series |= {f"gm_{label}": 1e6 * fine[probe(name, kind, "gm")] for label, (name, kind) in amplifier.items()}
    series |= {"card rppd": 1e6 * cards["i(vr)"], "card npn vbe": 1e3 * cards["v(q)"],
               "card nmos ids": 1e6 * cards["i(vdn)"], "card pmos ids": 1e6 * cards["i(vdp)"]}
    worst_ratio = 0.0
    note(f"{'quantity':16} {'max |d2|':>11} {'at C':>5} {'median':>11} {'ratio':>7}")
    for label, values in series.items():
        curve = np.abs(second_difference(values))
        at = int(np.argmax(curve))
        median = float(np.median(curve))
        if not median > 0:
            raise RuntimeError(f"{label} does not change over the sweep")
        ratio = curve[at] / median
        worst_ratio = max(worst_ratio, ratio)
        note(f"{label:16} {curve[at]:11.4g} {FINE_C[at + 1]:5.0f} {median:11.4g} {ratio:7.2f}")

    # VDS less VDSAT of every core device over the sweep
    note("\nleast VDS - VDSAT of the core's devices over the 1 C sweep, mV")
    rows, crossings = [], []
    for name, kind, drain, gate, source in devices:
        margin = 1e3 * (np.abs(fine[probe(name, kind, "vds")]) - np.abs(fine[probe(name, kind, "vdss")]))
        rows.append((margin.min(), name, margin[0], margin[-1], role(devices, name, kind, drain, gate, source)))
        if np.any(np.diff(np.sign(margin)) != 0):
            crossings.append(name)
    rows.sort()
    note(f"{'device':8} {'least':>8} {'at 40 C':>8} {'at 70 C':>8}  listed apart")
    for least, name, first, last, apart in rows[:14]:
        note(f"{name:8} {least:8.1f} {first:8.1f} {last:8.1f}  {apart}")
    note(f"devices whose VDS - VDSAT changes sign between 40 and 70 C: {', '.join(crossings) or 'none'}")

    print(f"wide_gap_uv = {gap[np.argmax(np.abs(gap))]:.3f}")
    print(f"wide_gap_from_c = {WIDE_C[moved[0]] if len(moved) else -1:.0f}")
    print(f"slope_50_55_uv_per_k = {slope[step_index]:.3f}")
    print(f"slope_50_55_tight_uv_per_k = {slope_tight[step_index]:.3f}")
    print(f"stepped_less_fresh_uv = {1e6 * (stepped - fresh):.3f}")
    print(f"tc_ppm = {box.tc_ppm(WIDE_C, wide['v(vref)']):.4f}")
    print(f"tc_tight_ppm = {box.tc_ppm(WIDE_C, tight['v(vref)']):.4f}")
    print(f"fine_d2_ratio_max = {worst_ratio:.3f}")
    print(f"region_changes = {len(crossings)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        note(f"tcstep: failed: {error}")
        sys.exit(1)
