#!/usr/bin/env python3
"""Corbit trim steps: VREF at each of the 16 codes, the test mux open."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from corbit import figures  # noqa: E402
from corbit.measure import MeasureError  # noqa: E402
from corbit.trimdeck import code_sweep  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code_sweep(folder, "Corbit trim steps", "steps", 0, "vref", "v(vref)")
    return figures.main(["steps", str(folder)])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"steps: {error}")
