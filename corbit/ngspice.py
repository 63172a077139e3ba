"""Run ngspice decks for the command benches and put the circuit levels into them."""

import re
import subprocess
from pathlib import Path

from corbit.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("corbit_analog", "corbit")


def level_text(names=LEVELS):
    """The subcircuits above the leaf cells, without their .include lines.

    The leaf cells come from the sign-off netlist, so the levels must not pull
    in their own copies.
    """
    parts = []
    for name in names:
        text = (ROOT / "spice" / f"{name}.spice").read_text()
        parts.append(re.sub(r"(?im)^\s*\.include\b.*$", "", text))
    return "\n".join(parts)


def run(deck, folder, name, outputs=()):
    """Write and run one batch deck; fail unless ngspice ends cleanly and wrote its tables."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice stopped with code {result.returncode} on {path}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise MeasureError(f"ngspice reported '{line.strip()}' on {path}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasureError(f"{path} did not write {missing}")
    return result.stdout
