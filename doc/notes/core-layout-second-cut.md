# Rules hit while redrawing the core for the second cut

The second-cut core (`layout/vref_core*.tcl`) failed the kit's DRC deck and
LVS a few times before it passed. These are the causes and fixes.

## Enclosed pSD holes (pSD.l)

The cascodes (2 um gates) sat at the usual finger pitch, 0.52 um of diffusion
apart, and the first mirror-top row sat 0.6 um above the cascode row. In both
places the pSD of neighbouring devices closed around a 0.4 by 0.4 um hole over
the gate heads, below the 0.25 um2 that pSD.l allows. The cascodes are now
0.8 um further apart and MOS rows are at least 1.0 um apart; no hole is left.

## Small Metal2 islands (M2.d)

The via pads along the tap rails were 0.3 by 0.3 um of Metal2, and the
generator's Metal2 on the inner contacts of the 0.5 um wide vcas stack is
0.2 by 0.44 um. Both are under the 0.144 um2 minimum. The rail pads are now
0.5 um tall, every contact without a terminal gets a 0.3 by 0.6 um pad, and no
stub to a track is shorter than 0.5 um.

## Cc top plate on a net of its own

The Metal5 island under the TopVia1 to Cc's top plate did not reach the via4
pad on the vamp trunk, so LVS found the top plate on a net of its own (vamp
lacked the cap_cmim top plate) and DRC flagged the pad (M5.d). One Metal5
island now covers both vias.

## Pair tap too close to a follower well (NW.f1)

The sum that places the pair beside the followers left out two of the gaps
between follower groups, so the pair's substrate tap came 0.61 um from the
last follower well against the 0.62 um of NW.f1. With the sum corrected the
tap is 1.65 um from the well.
