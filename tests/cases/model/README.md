The diode tables here are written by `make_cases.py` in this folder, in the
layout of the model bench's DC sweeps (ngspice wrdata with vector names).
