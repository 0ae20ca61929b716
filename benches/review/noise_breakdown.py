"""Vref noise at 10 kHz by device, resistor string, noise term, device group and block.

Reads the noise bench's run folders (noise_10k.txt and the cells.spice that ran)
and names every extracted core device by its schematic instance.
"""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from vref.noise import block_of, device_totals, read_dump  # noqa: E402

SCHEMATIC = Path("cells/vref_core.spice")
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
TOP_DEVICES = 16

# resistor strings by schematic instance, and the nets that end them
STRINGS = {"R1": "XR1", "R2": "XR2", "R3": "XR3", "R4": "XR4", "trim": "XS"}
STRING_ENDS = {
    frozenset({"vbe1", "vss"}): "R1",
    frozenset({"vb", "ptat"}): "R2",
    frozenset({"vb", "vss"}): "R3",
    frozenset({"vref", "n4"}): "R4",
    frozenset({"n4", "n3"}): "trim",
    frozenset({"n3", "n2"}): "trim",
    frozenset({"n2", "n1"}): "trim",
    frozenset({"n1", "n0"}): "trim",
    frozenset({"n0", "vss"}): "trim",
}

GROUPS = [
    ("followers", r"XMF[AB]"),
    ("input pair", r"XMP[AB]"),
    ("load mirror", r"XML[AB]"),
    ("follower sources", r"XMS[AB]2?"),
    ("mirror tops", r"XMT\w+"),
    ("rppd strings", r"R1|R2|R3|R4|trim"),
    ("npn", r"XQ[12]\w*"),
    ("cascodes, vcas bias", r"XMC\w+|XMNC|XMPC\d"),
    ("tail and its reference", r"XMSR|XMNR|XMNT"),
    ("trim switches", r"XN\d"),
]

TERMS = ["channel thermal", "induced gate", "flicker", "resistor thermal", "series resistances", "shot"]
HEADINGS = ["channel", "ind. gate", "flicker", "rppd", "series R", "shot"]
TERM_OF = {
    "idid": "channel thermal", "ididedge": "channel thermal",
    "igig": "induced gate",
    "flicker": "flicker", "1overf": "flicker", "1overfbe": "flicker", "1overfbep": "flicker",
    "body 1/f noise": "flicker",
    "body thermal noise": "resistor thermal",
    "end 1 resistance thermal noise": "resistor thermal", "end 2 resistance thermal noise": "resistor thermal",
    "end 1 parasitic shot noise": "shot", "end 2 parasitic shot noise": "shot",
    "igs": "shot", "igd": "shot", "ibs": "shot", "ibd": "shot",
    "ic": "shot", "ib": "shot", "iccp": "shot", "ibep": "shot",
    "thermal": "series resistances",
    "rgate": "series resistances", "rbulk": "series resistances", "rwell": "series resistances",
    "rsource": "series resistances", "rdrain": "series resistances", "rjund": "series resistances",
    "rjuns": "series resistances", "rb": "series resistances", "rbi": "series resistances",
    "rbp": "series resistances", "rc": "series resistances", "rci": "series resistances",
    "re": "series resistances", "rs": "series resistances",
}


# netlists

def subckt(path, name):
    """Device lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if words[0] == "+" or words[0].startswith("+"):
                lines[-1] += " " + line.lstrip("+ ")
            else:
                lines.append(line.split("$")[0])
    return lines


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def devices(lines):
    """name, model, nets and size of every kit device line."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        found.append({"name": words[0].upper(), "model": model, "nets": positional[:-1],
                      "w": value(params["w"]) if "w" in params else None,
                      "l": value(params["l"]) if "l" in params else None})
    return found


def schematic_strings():
    """Units of each string in the schematic, from its vref_core_rN instances."""
    units = {}
    for line in subckt(SCHEMATIC, "vref_core"):
        words = line.split()
        match = re.fullmatch(r"vref_core_r(\d+)", words[-1])
        if match:
            string = next(key for key, prefix in STRINGS.items() if words[0].upper().startswith(prefix))
            units[string] = units.get(string, 0) + int(match[1])
    return units


def extracted_names(cells):
    """Schematic name of every extracted vref_core device, and each rppd unit's string."""
    extracted = devices(subckt(cells, "vref_core"))
    schematic = [device for device in devices(subckt(SCHEMATIC, "vref_core"))
                 if device["model"] in MOS | {"npn13g2", "cap_cmim"}]
    ports = set(subckt_ports(SCHEMATIC, "vref_core"))
    shared = ports | {net for device in extracted for net in device["nets"]} & \
        {net for device in schematic for net in device["nets"]}
    names, nets = {}, {}

    def fits(device, target):
        if device["model"] != target["model"] or device["l"] != target["l"]:
            return None
        if device["w"] is not None and abs(device["w"] - target["w"]) > 1e-9:
            return None
        if device["model"] in MOS:
            drain, gate, source, bulk = device["nets"]
            orders = [(drain, gate, source, bulk), (source, gate, drain, bulk)]
        else:
            orders = [tuple(device["nets"])]
        for order in orders:
            binding, good = {}, True
            for mine, theirs in zip(order, target["nets"]):
                known = mine if mine in shared else nets.get(mine, binding.get(mine))
                if known is None and theirs not in shared:
                    binding[mine] = theirs
                elif known != theirs:
                    good = False
                    break
            if good:
                return binding
        return None

    pending = [device for device in extracted if device["model"] != "rppd"]
    free = list(schematic)
    while pending:
        choices = {}
        for device in pending:
            choices[device["name"]] = [(target, binding) for target in free
                                       if (binding := fits(device, target)) is not None]
            if not choices[device["name"]]:
                raise RuntimeError(f"{cells}: extracted {device['name']} matches no schematic device")
        # Unique matches go first; twins such as the two Q1 units or XMTA1 and
        # XMTA2 are then taken in netlist order.
        unique = [device for device in pending if len(choices[device["name"]]) == 1] or pending[:1]
        device = unique[0]
        target, binding = choices[device["name"]][0]
        names[device["name"]] = target["name"]
        nets.update(binding)
        free.remove(target)
        pending.remove(device)
    if free:
        raise RuntimeError(f"{cells}: no extracted device for {', '.join(target['name'] for target in free)}")

    # a unit with both heads on one net carries no current: a dummy of the array
    shorted = [device for device in extracted if device["model"] == "rppd" and device["nets"][0] == device["nets"][1]]
    strings = resistor_strings([device for device in extracted if device["model"] == "rppd" and device not in shorted],
                               cells)
    names.update({device["name"]: "shorted dummies" for device in shorted})
    return names, strings


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise RuntimeError(f"{path}: no .subckt {name}")


def resistor_strings(units, cells):
    """String of each rppd unit: units joined by nets that no string end names."""
    ends = set().union(*STRING_ENDS)
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for unit in units:
        first, second = unit["nets"][:2]
        if first not in ends and second not in ends:
            parent[root(first)] = root(second)
    touching = {}
    for unit in units:
        for net in unit["nets"][:2]:
            if net not in ends:
                touching.setdefault(root(net), set()).update(end for end in unit["nets"][:2] if end in ends)
    strings = {}
    for unit in units:
        inner = [net for net in unit["nets"][:2] if net not in ends]
        terminals = touching[root(inner[0])] if inner else set(unit["nets"][:2])
        string = STRING_ENDS.get(frozenset(terminals))
        if string is None:
            raise RuntimeError(f"{cells}: rppd {unit['name']} joins {sorted(terminals)}, no string")
        strings[unit["name"]] = string
    counted = {}
    for string in strings.values():
        counted[string] = counted.get(string, 0) + 1
    expected = schematic_strings()
    if counted != expected:
        raise RuntimeError(f"{cells}: rppd units by string {counted}, schematic {expected}")
    return strings


# noise dump

def pairs(path):
    """Every 'name = value' line in order; a name may occur twice (PSP's flicker)."""
    found = []
    for line in Path(path).read_text().splitlines():
        name, _, text = line.rpartition(" = ")
        if name:
            found.append((name.strip(), float(text)))
    return found


def instance(name):
    """Macro path of the device that a vector belongs to, e.g. xtop.xcore.x195."""
    path = re.sub(r"^onoise_(?:[a-z]\.)?", "", name).split(".")
    return ".".join(path[:-1]) if len(path) > 1 else path[0]


def breakdown(folder):
    dump = folder / "noise_10k.txt"
    vectors = read_dump(dump)
    total = vectors["onoise_spectrum"]
    leaves = device_totals(vectors)
    everything = pairs(dump)

    schematic_run = any(line.split()[0].upper() == "XMFA" for line in subckt(folder / "cells.spice", "vref_core"))
    names, strings = ({}, {}) if schematic_run else extracted_names(folder / "cells.spice")

    rows = {}
    for name, total_value in leaves.items():
        path = instance(name)
        parts = path.split(".")
        in_core = parts[:2] == ["xtop", "xcore"] and len(parts) > 2
        device = parts[2].upper() if in_core else path
        if in_core and schematic_run:
            string = next((key for key, prefix in STRINGS.items() if device.startswith(prefix)), None)
            label, string = (string, string) if string else (device, None)
        elif in_core:
            string = strings.get(device)
            label = string or names.get(device)
            if label is None:
                raise RuntimeError(f"{folder}: {device} is not in the extracted vref_core")
        else:
            string, label = None, path
        terms = {}
        for vector, amount in everything:
            if vector.startswith(name + "_"):
                term = TERM_OF.get(vector[len(name) + 1:].lower())
                if term is None:
                    raise RuntimeError(f"{dump}: unknown noise term {vector}")
                terms[term] = terms.get(term, 0.0) + amount ** 2
        if not terms and total_value > 0:
            raise RuntimeError(f"{dump}: {name} has no noise terms")
        summed = sum(terms.values())
        if total_value > 0 and abs(summed - total_value ** 2) > 1e-3 * total_value ** 2:
            raise RuntimeError(f"{dump}: terms of {name} add to {math.sqrt(summed):.4g}, total {total_value:.4g}")
        block = block_of(name).split(".")[0] if parts[0] == "xtop" else "bench"
        rows[name] = {"device": device, "label": label, "string": string, "block": block,
                      "terms": terms, "power": total_value ** 2}
    summed = sum(row["power"] for row in rows.values())
    if abs(summed - total ** 2) > 1e-3 * total ** 2:
        raise RuntimeError(f"{dump}: devices add to {math.sqrt(summed) * 1e9:.2f} nV, total {total * 1e9:.2f} nV")
    return total, rows


# tables

def nv(power):
    return math.sqrt(power) * 1e9


def grouped(rows, key):
    sums = {}
    for row in rows.values():
        name = key(row)
        if name is not None:
            entry = sums.setdefault(name, {"power": 0.0, "terms": {}, "count": 0})
            entry["power"] += row["power"]
            entry["count"] += 1
            for term, power in row["terms"].items():
                entry["terms"][term] = entry["terms"].get(term, 0.0) + power
    return sums


def group_of(row):
    if row["block"] != "xcore":
        return "other blocks and bench"
    for group, pattern in GROUPS:
        if re.fullmatch(pattern, row["label"]):
            return group
    return "rest of the core"


def table(title, entries, total, order=None, count=None, units=None):
    print(f"\n{title}")
    print(f"  {'':<28} {'nV/rtHz':>8} {'% power':>8}" + (f" {count:>6}" if count else "") +
          "".join(f" {heading:>10}" for heading in HEADINGS))
    names = order or sorted(entries, key=lambda name: -entries[name]["power"])
    for name in names:
        if name not in entries or order and entries[name]["power"] == 0:
            continue
        entry = entries[name]
        extra = f" {units(name, entry):>6}" if count else ""
        print(f"  {name:<28} {nv(entry['power']):8.1f} {100 * entry['power'] / total ** 2:8.1f}{extra}" +
              "".join(f" {nv(entry['terms'].get(term, 0.0)):10.1f}" for term in TERMS))


def report(folder):
    corner = folder.name
    total, rows = breakdown(folder)
    summed = sum(row["power"] for row in rows.values())
    print(f"\n=== {corner}: Vref noise at 10 kHz {total * 1e9:.2f} nV/rtHz (onoise_spectrum), "
          f"devices summed in power {nv(summed):.2f} nV/rtHz ({folder / 'noise_10k.txt'})")
    print("  term columns are nV/rtHz of each term; terms and rows add in power")

    by_device = grouped(rows, lambda row: row["device"] if row["label"] in (row["device"], None)
                        else f"{row['device']} ({row['label']})")
    top = dict(sorted(by_device.items(), key=lambda item: -item[1]["power"])[:TOP_DEVICES])
    table(f"largest {TOP_DEVICES} devices (extracted name, schematic name)", top, total)
    table("resistor strings (rppd units summed)", grouped(rows, lambda row: row["string"]), total,
          order=list(STRINGS), count="units", units=lambda name, entry: entry["count"])
    groups = grouped(rows, group_of)
    table("device groups", groups, total,
          order=[group for group, _ in GROUPS] + ["rest of the core", "other blocks and bench"])
    terms = {term: {"power": sum(row["terms"].get(term, 0.0) for row in rows.values()), "terms": {}}
             for term in TERMS}
    print("\nnoise terms")
    for term in TERMS:
        print(f"  {term:<28} {nv(terms[term]['power']):8.1f} {100 * terms[term]['power'] / total ** 2:8.1f}")
    table("blocks", grouped(rows, lambda row: row["block"]), total)
    return corner, total, groups, grouped(rows, lambda row: row["string"])


def main(folders):
    if not folders:
        print("usage: noise_breakdown.py RUN_FOLDER...", file=sys.stderr)
        return 2
    summaries = []
    for folder in map(Path, folders):
        if not (folder / "noise_10k.txt").exists():
            print(f"{folder}: no noise_10k.txt (the core did not start or ngspice failed)", file=sys.stderr)
            return 1
        summaries.append(report(folder))

    print("\nby corner, nV/rtHz at Vref")
    print(f"  {'':<28}" + "".join(f" {corner:>10}" for corner, *_ in summaries))
    order = [group for group, _ in GROUPS] + ["rest of the core", "other blocks and bench"]
    for group in order:
        print(f"  {group:<28}" + "".join(f" {nv(groups.get(group, {'power': 0})['power']):10.1f}"
                                         for _, _, groups, _ in summaries))
    for string in STRINGS:
        print(f"  {'  ' + string:<28}" + "".join(f" {nv(strings.get(string, {'power': 0})['power']):10.1f}"
                                               for *_, strings in summaries))
    print(f"  {'total':<28}" + "".join(f" {total * 1e9:10.2f}" for _, total, *_ in summaries))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
