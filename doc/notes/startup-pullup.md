# Start-up pull-up left on after release

The first start-up cut its kick pull-up with a PMOS gated by the detector
output, expecting that output to reach vdda after release. It only reaches the
detector's tail node (about 1.8 V at tt), so the cut-off device stayed on and
the pull-up drew about 1 uA for good, over the 0.3 uA allowed after release.

Fix: the pull-up is one always-on string of 40 PMOS sections of 0.35u/10u with
the gate on vss (400 um of gate), about 0.09 uA, which the release NMOS simply
overrides. The start-up now draws 0.21 uA after release at tt (idd bench,
schematic), sense tail included.
