# Controller bench cases

Inputs for `tests/test_tac.py`, in the form that the two controller benches
read: `sim.log` as the Icarus testbenches print it, `flow.out` as the timing
script of `flow/run.sh` prints it, and `route.json` as the flow's metrics hold
the detailed-routing figures. Their values are set for the tests, one failure
and one negative slack among them.
