"""Output-noise breakdown from ngspice's noise1 plot, dumped with `print all`."""

import math
import re

LINE = re.compile(r"^(?P<name>\S.*?)\s*=\s*(?P<value>\S+)\s*$")
CELL = re.compile(r"^onoise_(?:[a-z]\.)?(?P<path>.+)$")


def read_dump(path):
    """Vectors of a `print all > file` dump of one noise point, by name."""
    vectors = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: not a 'name = value' line")
            value = float(match["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {match['name']} is not finite")
            vectors[match["name"]] = value
    if "onoise_spectrum" not in vectors:
        raise ValueError(f"{path}: no onoise_spectrum")
    return vectors


def device_totals(vectors):
    """Each device's own total: an onoise_ vector whose name no other extends."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        totals[name] = vectors[name]
    return totals


def block_of(name):
    """The instance in the cell that a device belongs to, e.g. xcore.xr2a."""
    path = CELL.match(name)["path"].split(".")
    if path and path[0] == "xtop":
        path = path[1:]
    return ".".join(path[:2]) if len(path) > 2 else path[0]


def contributions(vectors):
    """Total output noise and the per-instance contributions, largest first.

    Contributions are summed in power within an instance (a resistor string or
    a transistor with its sub-terms). The total is ngspice's own onoise_spectrum.
    """
    blocks = {}
    for name, value in device_totals(vectors).items():
        key = block_of(name)
        blocks[key] = blocks.get(key, 0.0) + value * value
    parts = sorted(((key.replace(".", "_"), math.sqrt(power)) for key, power in blocks.items()),
                   key=lambda item: (-item[1], item[0]))
    return vectors["onoise_spectrum"], parts
