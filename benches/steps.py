#!/usr/bin/env python3
"""Corbit trim steps: VREF at each of the 16 codes, the test mux open."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from corbit import figures, ngspice  # noqa: E402
from corbit.measure import MeasureError  # noqa: E402
from corbit.trimdeck import circuit, header, nodesets  # noqa: E402

STEPS = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = vector(16)
let vref = vector(16)
let k = 0
while k < 16
  alter @e3[gain] = floor(k/8)
  alter @e2[gain] = floor(k/4) - 2*floor(k/8)
  alter @e1[gain] = floor(k/2) - 2*floor(k/4)
  alter @e0[gain] = k - 2*floor(k/2)
  op
  let const.vref[k] = v(vref)
  let k = k + 1
end
setplot const
setscale vref code
wrdata steps.txt vref
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = ("* Corbit trim steps\n" + header() + circuit(0, 0)
            + nodesets(folder, "steps_nodesets", 0, 0) + STEPS)
    ngspice.run(deck, folder, "steps", ["steps.txt"])
    return figures.main(["steps", str(folder)])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"steps: {error}")
