#!/usr/bin/env python3
"""Add EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote.

Usage: extblock.py IN.gds [OUT.gds]   (OUT defaults to IN)
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main():
    source = sys.argv[1]
    target = sys.argv[2] if len(sys.argv) > 2 else source
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    # The block is the resistor's own pSD, which already encloses its poly by
    # 0.18 um (Rppd.d), so it leaves no new space to other pSD (EXTB.c).
    psd = region(PSD)
    bodies = (region(GATPOLY) | region(POLYRES)) & region(SALBLOCK) & psd
    block = psd.interacting(bodies)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    print(f"extblock: {block.count()} shapes on 111/0 in {top.name}")


if __name__ == "__main__":
    main()
