#!/usr/bin/env python3
"""Vref under total dose: threshold shifts on the amplifier's pair and followers at code 16."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from vref import spice  # noqa: E402
from vref.macro import check_core, deck, kit_osdi, netlist, required_file, set_code, top_and_extra, work_folder  # noqa: E402

CODE = 16
PROBES = ["v(vref)", "v(xtop.vb)", "v(xtop.ptat)"]
CORE_PATH = "xtop.xcore"

# Assumed dose-to-shift table, krad(SiO2) to mV of |Vth| rise, linear in dose.
# No published figure for the kit's 7 nm HV oxide was found. Oxide-trapped
# charge scales with tox squared: q kg D tox^2 / eps_ox is 0.18 V at 100 krad
# for 7 nm, and a trapped fraction of a few percent, less the tunnel anneal of
# oxides this thin, leaves a few mV. We take 5 mV at 100 krad.
DOSES_KRAD = (0, 10, 30, 50, 100)
SHIFT_MV_PER_KRAD = 0.05
PROBE_SHIFT_MV = 1.0
RELTOL = 1e-6
MIN_SENSITIVITY = 1.0

# amplifier devices by connection, since the extracted netlist renumbers them:
# name, model, gate net, a net on its channel
ROLES = {
    "xmpa": ("sg13_hv_nmos", "fa", "tail"),
    "xmpb": ("sg13_hv_nmos", "fb", "tail"),
    "xmfa": ("sg13_hv_pmos", "vbe1", "fa"),
    "xmfb": ("sg13_hv_pmos", "vb", "fb"),
}
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b", re.I)


def note(text):
    print(f"dose: {text}", file=sys.stderr)


def shift_mv(dose_krad):
    """Assumed |Vth| rise in mV at a dose in krad(SiO2)."""
    if dose_krad < 0:
        raise ValueError(f"a dose of {dose_krad} krad is negative")
    return SHIFT_MV_PER_KRAD * dose_krad


def find_devices(text, cell="vref_core"):
    """Instance names of the pair and followers in the cell's body, by role."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise RuntimeError(f"{cell} is not in the netlist")
    lines = re.sub(r"\n\+", " ", body[0]).split("\n")
    devices = [match.groups() for match in map(MOS.match, lines) if match]
    found = {}
    for role, (model, gate, channel) in ROLES.items():
        names = [name.lower() for name, drain, gate_net, source, _, kind in devices
                 if kind.lower() == model and gate_net.lower() == gate and channel in (drain.lower(), source.lower())]
        if len(names) != 1:
            raise RuntimeError(f"{cell} holds {len(names)} {model} with gate {gate} on {channel}, not one ({role})")
        found[role] = names[0]
    return found


def inner_device(instance, model):
    """The PSP instance inside the kit's HV subcircuit, which takes delvto."""
    return f"n.{CORE_PATH}.{instance}.n{model}"


def alter_lines(devices, shifts_mv):
    """Control lines setting delvto (V) on every device named in devices; shifts in mV by role.

    In the kit's PSP a positive delvto raises |Vth| of either device type."""
    lines = []
    for role, instance in devices.items():
        model = ROLES[role][0]
        lines.append(f"alter @{inner_device(instance, model)}[delvto] = {1e-3 * shifts_mv.get(role, 0.0):.6g}")
    return lines


def drift_pct(vref, vref0):
    return 100.0 * abs(vref - vref0) / vref0


def cases():
    """Shift set of every run: the common shift at each dose, the split one, then XMPA alone.

    In the split set the NMOS pair falls as the PMOS followers rise, the sign
    that oxide-trapped charge alone gives each type."""
    runs = [(f"dose{dose:03d}", {role: shift_mv(dose) for role in ROLES}) for dose in DOSES_KRAD]
    top = shift_mv(DOSES_KRAD[-1])
    split = {role: -top if ROLES[role][0] == "sg13_hv_nmos" else top for role in ROLES}
    return runs + [("split", split), ("xmpa", {"xmpa": PROBE_SHIFT_MV})]


def corner_temp():
    text = os.environ.get("SIGNOFF_TEMP", "").strip()
    try:
        return float(text)
    except ValueError:
        raise RuntimeError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None


def main():
    header = required_file("SIGNOFF_HEADER")
    cells = required_file("SIGNOFF_NETLIST")
    folder = work_folder()
    temp = corner_temp()
    top, extra = top_and_extra(ROOT, sys.argv[1:])

    devices = find_devices(cells.read_text())
    note(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')} at {temp:g} C, "
         + ", ".join(f"{role} = {name}" for role, name in devices.items()))
    spice.spiceinit(folder, kit_osdi())

    # One deck: every shift set in turn, each followed by its own operating
    # point. Each point starts from the one before, and at the netlist's reltol
    # of 1e-4 such a step can stop tens of uV short (design note "Slope step in
    # Vref(T) near 55 C"), far more than the drift sought, so this deck runs
    # at 1e-6.
    control = [f"option reltol={RELTOL:g}", *set_code(CODE)]
    outputs = []
    for name, shifts in cases():
        outputs.append(f"dose_{name}.txt")
        control += [*alter_lines(devices, shifts), f"dc temp {temp:g} {temp:g} 1",
                    f"wrdata {outputs[-1]} {' '.join(PROBES)}"]
    body = netlist(header, cells, extra, top)
    path = spice.write_deck(folder / "dose.sp", deck(f"dose bench, code {CODE} at {temp:g} C", body, control))
    spice.run(path, outputs)

    vref = {}
    for (name, _), output in zip(cases(), outputs):
        data = spice.read_wrdata(folder / output, PROBES, rows=1)
        if not np.isclose(data["scale"][0], temp):
            raise RuntimeError(f"{output} was simulated at {data['scale'][0]} C, not {temp:g} C")
        check_core(name, data)
        vref[name] = 1e3 * data["v(vref)"][0]
        note(f"{name}: {vref[name]:.3f} mV")

    vref0 = vref["dose000"]
    steps = {dose: drift_pct(vref[f"dose{dose:03d}"], vref0) for dose in DOSES_KRAD if dose}
    sensitivity = (vref0 - vref["xmpa"]) / PROBE_SHIFT_MV

    # A shift that never reached its device would read as no drift at all.
    if sensitivity < MIN_SENSITIVITY:
        raise RuntimeError(f"1 mV on XMPA moved Vref by {sensitivity:.3f} mV only: the shift did not reach the device")

    print(f"vref0_mv = {vref0:.4f}")
    for dose, value in steps.items():
        print(f"drift_pct_{dose}k = {value:.6g}")
    print(f"drift_pct = {max(steps.values()):.6g}")
    print(f"drift_split_pct = {drift_pct(vref['split'], vref0):.6g}")
    print(f"xmpa_sens_mv_per_mv = {sensitivity:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        note(f"failed: {error}")
        sys.exit(1)
