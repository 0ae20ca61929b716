#!/usr/bin/env python3
"""The extracted core as the sign-off simulates it, from Magic's netlist.

Three changes, none of which moves a node voltage: every npn13G2 gets selft=0
as in the schematic, shorted dummies (every terminal on one net) are left out,
and the parallel fingers of one MOS device are joined into one instance with
the summed width and ng, as the schematic writes it. Capacitors are kept.
A netlist whose npn pair is not at 1:10 is refused.

Usage: pex.py EXTRACTED.spice OUT.spice
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vref import npn_pair  # noqa: E402

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
ADDED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def instance(line):
    """(name, nets, model, parameters) of an X line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(plain) < 2:
        raise ValueError(f"an instance with no model: {line}")
    return words[0], plain[:-1], plain[-1], parameters


def write(name, nets, model, parameters):
    return " ".join([name, *nets, model, *(f"{key}={text}" for key, text in parameters.items())])


def transform(text):
    """The simulated netlist, with counts of npn13G2 set, dummies left out and fingers joined."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ValueError("no .ends: the netlist is cut off")

    out = []
    devices = {}
    npn = dummies = joined = 0
    for line in lines:
        parsed = instance(line)
        if parsed is None:
            out.append(line)
            continue
        name, nets, model, parameters = parsed
        kind = model.lower()
        if len(set(nets)) == 1:
            dummies += 1
            continue
        if kind == "npn13g2":
            parameters = {key: text for key, text in parameters.items() if key.lower() != "selft"}
            parameters["selft"] = "0"
            npn += 1
        if kind in MOS and "m" not in parameters:
            drain, gate, source, bulk = nets
            key = (kind, gate, bulk, frozenset((drain, source)), parameters.get("l"),
                   tuple(sorted((k, v) for k, v in parameters.items() if k not in ADDED + ("ng",))))
            if key in devices:
                index = devices[key]
                first = instance(out[index])
                merged = dict(first[3])
                if drain != first[1][0]:
                    # a mirrored finger: its drain is the first finger's source
                    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
                    parameters = {swap.get(k, k): v for k, v in parameters.items()}
                for field in ADDED:
                    if field in merged or field in parameters:
                        total = value(merged.get(field, "0")) + value(parameters.get(field, "0"))
                        merged[field] = f"{total:.6g}"
                merged["ng"] = str(int(first[3].get("ng", "1")) + int(parameters.get("ng", "1")))
                out[index] = write(first[0], first[1], first[2], merged)
                joined += 1
                continue
            devices[key] = len(out)
        out.append(write(name, nets, model, parameters))
    if npn == 0:
        raise ValueError("no npn13G2 instance found")
    return "\n".join(out) + "\n", {"npn": npn, "dummies": dummies, "joined": joined}


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, counts = transform(source.read_text())
        q1, q2 = npn_pair.check(text)
    except (OSError, ValueError) as error:
        print(f"pex: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"pex: {counts['npn']} npn13G2 with selft=0, {counts['dummies']} dummies left out, "
          f"{counts['joined']} fingers joined, in {target}")
    print(f"pex: npn pair Q1:Q2 {q1}:{q2}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
