"""Figures of the tester-port benches, read from what Icarus printed."""

import re

BENCH_FIGURES = ("frames", "checks", "failures")
RESET_FIGURES = ("reset_checks", "reset_unknowns")
OUTPUT_BITS = 7

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"\d+")
TROUBLE = re.compile(r"^\s*(error|fatal|vvp error|internal error|segmentation fault)\b", re.IGNORECASE)


class LogicError(ValueError):
    """Simulator output that no figure can honestly be taken from."""


def read_figures(text, names):
    """The counts printed as 'name = N', each exactly once, and nothing else of that form."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if TROUBLE.match(line):
            raise LogicError(f"line {number} reports a failed run: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            raise LogicError(f"line {number} prints {name}, which is not one of {', '.join(names)}")
        if name in found:
            raise LogicError(f"{name} is printed twice")
        if not COUNT.fullmatch(value):
            raise LogicError(f"line {number}: {name} = {value!r} is not a count")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{', '.join(missing)} not printed, so the run did not finish")
    return found


def read_bench(text):
    figures = read_figures(text, BENCH_FIGURES)
    if figures["frames"] == 0 or figures["checks"] == 0:
        raise LogicError(f"the bench ran {figures['frames']} frames and {figures['checks']} checks")
    if figures["failures"] > figures["checks"]:
        raise LogicError(f"{figures['failures']} failures in {figures['checks']} checks")
    return figures


def read_reset(text):
    figures = read_figures(text, RESET_FIGURES)
    if figures["reset_checks"] == 0:
        raise LogicError("the reset test made no checks")
    if figures["reset_unknowns"] > OUTPUT_BITS * figures["reset_checks"]:
        raise LogicError(f"{figures['reset_unknowns']} unknown bits in {figures['reset_checks']} "
                         f"checks of {OUTPUT_BITS} output bits")
    return figures


def total(results):
    """Sum of each figure over views, which must all print the same figures."""
    results = list(results)
    if not results:
        raise LogicError("no view was simulated")
    names = set(results[0])
    summed = dict.fromkeys(results[0], 0)
    for figures in results:
        if set(figures) != names:
            raise LogicError(f"views print different figures: {sorted(names)} and {sorted(figures)}")
        for name, value in figures.items():
            summed[name] += value
    return summed
