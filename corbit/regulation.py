"""The VREF window inside which the Corbit core is taken to regulate."""

# A regulating die reads about 1.09 to 1.29 V over every code, corner, temperature and
# mismatch sample. The floor sits above the highest diode voltage (0.84 V at -40 C), so
# a dead core, or a test pin left on vbe, reads below it. The ceiling sits below the
# lowest supply, so a core whose mirrors are stuck on and pull VREF up to VDD reads above it.
REGULATING_V = (0.9, 1.5)
