The diode tables and noise runs here are written by `make_cases.py` in this
folder, in the layout of the model bench's runs (ngspice wrdata with vector
names). The diode tables are DC sweeps of ideal diodes. Each noise folder holds
one integrated noise run for each of va, vb and vref and the amplifier's run,
with device shares chosen so that each contributor's total is a round number:
`noise` is a good run, `noise_stray` has a capacitor that belongs to no
contributor, `noise_garbled` has a number cut short, and `noise_missing` lacks
the amplifier's run.
