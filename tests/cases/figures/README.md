The start-up table and the buffer tables here are written by `make_cases.py` in this
folder, in the layout of ngspice's wrdata with `wr_singlescale` and `wr_vecnames`. Each
is a piecewise-linear waveform or a straight line in log frequency, chosen so that every
figure has a round answer, which the comments in the script and the tests give. The
steps, line, current and testpin tables were written by hand.
