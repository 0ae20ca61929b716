# Gates longer than the kit draws

The first cut of the core, start-up and test buffer used single devices with
gates of 16 to 100 um. The kit's PMOS and NMOS generators draw at most 10 um of
gate length and 10 um of finger width, so those devices could not be laid out
as written.

Fix: every long device is a series string of sections of at most 10 um (the
vcas diode, the start-up sense tail, kick pull-up and pull-downs, the buffer's
load mirror), and every wide device is split into fingers of at most 10 um with
ng. The operating point moved by less than the bench resolution.
