"""VDS less VDSAT of every core, mirror, amplifier and buffer device, at one corner.

A command bench of the review configuration: the whole macro settles from a
supply ramp with the test buffer on and Vref selected, and the margin of each
MOS device of those blocks is printed, worst first. The amplifier's pair and
followers carry the dose bench's threshold shift at its largest dose.

Two kinds of device are listed apart and left out of the worst margin, since
they work in the linear region by design: switches (gate on en, en_b or a trim
line) and
devices used as capacitors (drain on source); and the inner sections of a
series stack (one long gate split into sections of at most 10 um, sharing a
gate), whose margin is that of the stack's drain-end section.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dose  # noqa: E402
from vref import spice  # noqa: E402

BLOCKS = {"vref_core": "xtop.xcore", "vref_buffer": "xtop.xbuf"}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_hv_[np]mos)\b", re.I)
SWITCH_GATES = {"en", "en_b", "t0", "t1", "t2", "t3", "t4"}


def devices(netlist, cell):
    """MOS instances of one cell in the simulated netlist: (name, kind, role).

    role is "" for a device judged, or why it is listed apart."""
    text = netlist.read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise RuntimeError(f"{cell} is not in the netlist")
    found = [match for match in map(DEVICE.match, body[0].split("\n")) if match]
    result = []
    for match in found:
        name, drain, gate, source, kind = (group.lower() for group in match.groups())
        if gate in SWITCH_GATES:
            role = "switch"
        elif drain == source:
            role = "capacitor"
        elif any(other[1].lower() != name and other[3].lower() == gate and other[4].lower() == drain
                 and other[5].lower() == kind for other in found):
            role = "stack, inner"
        else:
            role = ""
        result.append((name, kind, role))
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    spice.spiceinit(folder, [models / name for name in OSDI])

    probes, roles = [], {}
    for cell, path in BLOCKS.items():
        for name, kind, role in devices(netlist, cell):
            probes.append(f"{path}.{name}.n{kind}")
            roles[probes[-1]] = role
    top_dose = dose.DOSES_KRAD[-1]
    shifts = dose.alter_lines(dose.find_devices(netlist.read_text()),
                              {role: dose.shift_mv(top_dose) for role in dose.ROLES})
    print(f"pair and followers at the dose bench's {top_dose} krad: |Vth| up {dose.shift_mv(top_dose):g} mV",
          file=sys.stderr)
    saves = " ".join(f"@n.{probe}[vds] @n.{probe}[vdss]" for probe in probes)
    deck = "\n".join([
        "headroom review, whole macro from a ramp, buffer on, Vref selected",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'vref_top.spice'}",
        f".include {ROOT / 'benches' / 'harness.sp'}",
        "XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top",
        "Vsup vsup 0 PWL(0 0 10u {vdd})",
        "Vddd vddd 0 {vddd}",
        "Vtrim0 trim0_s 0 0", "Vtrim1 trim1_s 0 0", "Vtrim2 trim2_s 0 0", "Vtrim3 trim3_s 0 0",
        "Vtrim4 trim4_s 0 {vddd}", "Vsel_vref sel_vref_s 0 {vddd}", "Vsel_vbe1 sel_vbe1_s 0 0",
        "Vsel_ptat sel_ptat_s 0 0", "Vbuf_en buf_en_s 0 {vddd}", "Vpd pd_s 0 0",
        ".option reltol=1e-4 rshunt=1e12 method=gear",
        ".control",
        *shifts,
        f"save {saves}",
        "tran 0.2u 200u 0 0.02u",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata headroom.txt {saves}",
        ".endc",
    ])
    path = spice.write_deck(folder / "headroom.sp", deck)
    spice.run(path, ["headroom.txt"])
    names = [f"@n.{probe}[{what}]" for probe in probes for what in ("vds", "vdss")]
    data = spice.read_wrdata(folder / "headroom.txt", names)

    rows = []
    for probe in probes:
        vds = abs(data[f"@n.{probe}[vds]"][-1])
        vdss = abs(data[f"@n.{probe}[vdss]"][-1])
        rows.append((roles[probe] != "", (vds - vdss) * 1e3, probe.rsplit(".", 1)[0].removeprefix("xtop."),
                     vds * 1e3, vdss * 1e3, roles[probe]))
    rows.sort()
    judged = [row for row in rows if not row[0]]
    if not judged:
        raise RuntimeError("no device left to judge")
    print(f"{'device':24} {'VDS mV':>8} {'VDSAT mV':>9} {'margin mV':>10}  listed apart", file=sys.stderr)
    for _, margin, name, vds, vdss, role in rows:
        print(f"{name:24} {vds:8.0f} {vdss:9.0f} {margin:10.0f}  {role}", file=sys.stderr)
    print(f"worst_margin_mv = {judged[0][1]:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError) as error:
        print(f"headroom: failed: {error}", file=sys.stderr)
        sys.exit(1)
