"""Vref noise at 10 kHz and its largest contributions, from the noise deck's dump."""
import os
import sys

sys.path.insert(0, os.getcwd())

from vref.noise import contributions, read_dump  # noqa: E402

TOP = 5


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "noise_10k.txt")
    if not os.path.exists(path):
        print("no noise dump: the core did not start or ngspice failed", file=sys.stderr)
        return 1
    vectors = read_dump(path)
    total, parts = contributions(vectors)
    print(f"vref_nv = {total * 1e9:.2f}")
    for name, value in parts[:TOP]:
        print(f"{name}_nv = {value * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
