"""Python model of Corbit's trimmed reference, fed by block runs of the transistors."""
