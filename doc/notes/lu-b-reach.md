# NMOS bias devices out of reach of a substrate tie

The first assembly of the drawn core passed the kit's DRC deck, but the
project's own measurement (`make layout`, which runs `vref/layout_rules.py` on
build/layout/vref_core.gds) put the tail reference, the tail and the vcas sink
21.6 um from the nearest substrate tie, against the 20 um of LU.b. Their only
tie was the strip along the bottom of the MOS block, below the input pair.

Cause: the deck sizes the ties by 20 um and flags an N+ area only when no part
of it touches that reach, so a device whose lower edge is within reach passes
with its upper edge outside it. The rule asks for every part of the area.

Fix: a p+ tap strip now runs under the three devices, tied to vss through their
own source legs. The measured worst distance fell to 11.0 um (margin 9.0 um) in
the same run, and DRC and LVS still pass.
