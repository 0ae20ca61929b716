"""Running ngspice decks in batch mode and reading what they wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|undefined parameter|unable to open|"
    r"too (few|many) parameters for subcircuit|unknown (subckt|model)",
    re.I | re.M,
)


class SpiceError(RuntimeError):
    pass


def write_deck(path, text):
    """Write a deck, ending it with .end where it lacks one."""
    path = Path(path)
    lines = text.rstrip("\n").split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError("a deck starts with its title line")
    if lines[-1].strip().lower() != ".end":
        lines.append(".end")
    path.write_text("\n".join(lines) + "\n")
    return path


def spiceinit(folder, osdi_files, inherited=None):
    """Write folder/.spiceinit that loads every OSDI file and runs one thread.

    The inherited start-up file (by default the one in $SPICE_USERINIT_DIR) is
    copied first, and only the OSDI files that it does not load are added.
    """
    folder = Path(folder)
    if inherited is None and os.environ.get("SPICE_USERINIT_DIR"):
        inherited = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    lines = []
    if inherited and Path(inherited).is_file() and Path(inherited).resolve() != (folder / ".spiceinit").resolve():
        lines = Path(inherited).read_text().rstrip("\n").split("\n")
    loaded = {Path(match.strip("'\"")).name for match in re.findall(r"(?m)^\s*osdi\s+(\S+)", "\n".join(lines))}
    for osdi in map(Path, osdi_files):
        if osdi.name in loaded:
            continue
        if not osdi.is_file():
            raise FileNotFoundError(f"OSDI model {osdi} is missing")
        lines.append(f"osdi '{osdi}'")
    lines.append("set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder / ".spiceinit"


def run(deck, outputs=(), timeout=600):
    """Run `ngspice -b` on a deck in its own folder and return the log.

    Output files named in outputs are removed first and must exist afterwards.
    The log is kept beside the deck as NAME.log.
    """
    deck = Path(deck).resolve()
    folder = deck.parent
    outputs = [folder / name for name in outputs]
    for path in outputs:
        path.unlink(missing_ok=True)

    environment = dict(os.environ)
    if (folder / ".spiceinit").is_file():
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck.name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)

    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if errors:
        raise SpiceError(f"{deck.name}: {errors[0]}")
    if done.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with {done.returncode}")
    for path in outputs:
        if not path.is_file():
            raise SpiceError(f"{deck.name}: wrote no {path.name}")
    return log


def read_wrdata(path, names, rows=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {"scale": ..., name: ...} as arrays. The header must list the
    scale and then exactly the names asked for, and every value must be finite.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise SpiceError(f"{path.name} is empty")
    header, body = lines[0], lines[1:]
    if [word.lower() for word in header[1:]] != [name.lower() for name in names]:
        raise SpiceError(f"{path.name} holds {' '.join(header[1:])}, not {' '.join(names)}")
    if not body or (rows is not None and len(body) != rows):
        raise SpiceError(f"{path.name} has {len(body)} rows, expected {rows or 'at least 1'}")
    try:
        table = np.array([[float(word) for word in line] for line in body])
    except ValueError:
        raise SpiceError(f"{path.name} holds a value that is not a number") from None
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise SpiceError(f"{path.name} has a short row or a value that is not finite")
    return {"scale": table[:, 0]} | {name: table[:, index + 1] for index, name in enumerate(names)}


def read_print(path, names):
    """Scalars from a file written by `print NAME ... > FILE`, as {name: float}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path.name} is missing")
    values = {}
    for line in path.read_text().split("\n"):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise SpiceError(f"{path.name}: {match[1]} is not a number") from None
    result = {}
    for name in names:
        value = values.get(name.lower())
        if value is None or not np.isfinite(value):
            raise SpiceError(f"{path.name} has no finite value of {name}")
        result[name] = value
    return result
