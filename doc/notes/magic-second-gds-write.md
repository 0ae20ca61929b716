# pSD lost from the resistor unit on a second GDS write

The first top-level GDS of the core failed DRC with 360 pSD.a errors (minimum
pSD width) along the resistor rows, and `layout/extblock.py` found no rppd body
to cover, so LVS saw no resistors. The resistor array alone had passed both.

Cause: the part procedures each wrote their own GDS before the top cell was
written in the same Magic session. On the second write Magic left the pSD out
of the rppd unit cell (`vref_core_res_unit`, whose bounding box shrank from
7.36 to 7.18 um), leaving only slivers in the parent.

Fix: only the top cell is written (`gds write vref_core` at the end of
layout/vref_core.tcl); the parts are saved as .mag cells and written once with
it. DRC and LVS of the whole core then passed.
