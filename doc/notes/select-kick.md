# Select kick from the buffer's idle input

## Failing case

The mux's idle clamp held the buffer input (bufin) at ground while no channel
was selected. A select then connected the buffer's input gate, about 400 um2 of
HV oxide, charged to 0 V, onto a node near 0.7 V. With the buffer on, selecting
vref dipped Vref by 106 to 113 mV. Selecting vbe1 or ptat disturbed the core's
own loop, so Vref dipped by up to 77 mV (vbe1) or rose by up to 83 mV (ptat) and
took up to 9.45 us to return within 0.5 mV (slow_cold), against the stated
10 us wait. Only the vref channel had been measured.

## Fix

The clamp stack now ends on vref instead of ground, so the idle input sits at
vref. Selecting vref moves the gate by nothing, and selecting vbe1 or ptat moves
it by about 0.1 V. With the buffer already on, the worst select now moves Vref
by 5.2 mV and is back within 5.6 us (ptat at fast_hot). The off channel switches
now see under 0.1 V instead of about 0.7 V, so they should leak less into vbe1
and ptat; no leakage run was made for this.

The one case the fix does not improve is a vref select in the same control word
that enables the buffer. The input pair's channel charge then comes from vref
instead of ground, and Vref rises by up to 91 mV and is back after at most
9.35 us (slow_cold). With the ground clamp this case dipped by 73 mV and rose
by 59 mV and took 8.6 us. The tester's procedure enables the buffer with vbe1,
which now lifts Vref by at most 12.8 mV, so the worst case is not on its path.
Because of it, the tester waits 15 us after every control word, and the select
rows hold 10 us.

## Runs

`signoff sim signoff/vref.toml select --corner tt,slow_cold,fast_hot --at
channel=0,1,2 --at buffer_edge=0` and `--at buffer_edge=1`, extracted core,
with the ground clamp and with the vref clamp (2026-12-25). The rows select_dip,
select_rise and select_settle cover every channel and both enable orders at
the three corners.
