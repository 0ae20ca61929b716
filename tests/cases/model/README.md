# Model fitting cases

`core_sweep.txt`, `devices_temp.txt` and `devices_vdd.txt` are ngspice wrdata
files written by `benches/model.py` in a run of
`signoff sim signoff/vref.toml model --corner tt` (extracted core). The tests in
`tests/test_model_fit.py` fit them and compare the parameters with the figures
that the model bench printed in that run.
