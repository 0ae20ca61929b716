# Extracted npn13G2 with self-heating on

The first tc run on the extracted core stopped at code 15 with "Transient op
failed, timestep too small" at a dummy npn13G2, after the model's temperature
limiter received NaN (signoff sim signoff/vref_core.toml tc --corner tt).

Cause: Magic's netlist gives each npn13G2 the kit's defaults, which include
selft=1, so every unit carries its thermal node. The schematic sets selft=0
because that node stalls at zero current and at cold, and self-heating is below
1 mK at these currents.

Fix: `make pex` takes Magic's netlist (signoff extract) and adds selft=0 to
every npn13G2 instance (`layout/pex.py`), and both configurations name that
file as the core's extracted netlist. The tc row then gave 12.26 ppm/C at tt
against 12.27 on the schematic, with code 16 at 750.52 mV against 750.56.

The same step also leaves out the shorted dummies (56 devices with every
terminal on one net, which carry no current) and joins the parallel fingers of
each MOS device into one instance with the summed width, areas and ng, as the
schematic writes it. Magic's netlist has twice as many PSP instances as the
schematic, since every mirror device is drawn as two fingers, and the operating
points ran about twice as long as on the schematic. After the join the core has
the schematic's 33 MOS instances, and code 16 moved by 0.002 mV.
