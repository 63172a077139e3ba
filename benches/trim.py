#!/usr/bin/env python3
"""Corbit trim bench: trim one die at 27 C and 1.80 V, then hold it to VREF and its TC."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from corbit import ngspice  # noqa: E402
from corbit.figures import regulating  # noqa: E402
from corbit.measure import MeasureError, box_tc_ppm, column, read_wrdata  # noqa: E402
from corbit.procedure import TARGET_V, TrimError, pick_code  # noqa: E402
from corbit.trimdeck import circuit, header, nodesets, search  # noqa: E402

SUPPLIES = (1.62, 1.80, 1.98)

CHECK = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata check_reading.txt v(tester)
alter @esv[gain] = 0
{operating_points}
{sweeps}
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # tester search through the test pin
    table = search(folder, "Corbit trim search")
    readings = dict(table)
    code = pick_code(table)

    # the trimmed die over supply and temperature
    operating_points = "\n".join(
        f"alter vdd dc={supply}\nop\nwrdata trimmed_{index}.txt v(vref)"
        for index, supply in enumerate(SUPPLIES))
    sweeps = "\n".join(
        f"alter vdd dc={supply}\ndc temp -40 85 5\nwrdata tc_{index}.txt v(vref)"
        for index, supply in enumerate(SUPPLIES))
    deck = ("* Corbit trimmed die\n" + header() + circuit(code, 1)
            + nodesets(folder, "trimmed_nodesets", code, 1)
            + CHECK.format(operating_points=operating_points, sweeps=sweeps))
    outputs = (["check_reading.txt"] + [f"trimmed_{i}.txt" for i in range(3)]
               + [f"tc_{i}.txt" for i in range(3)])
    ngspice.run(deck, folder, "trimmed", outputs)

    # Both decks must see the same die; a new mismatch draw would move this reading.
    again = float(column(read_wrdata(folder / "check_reading.txt"), "v(tester)")[0])
    if abs(again - readings[code]) > 1e-6:
        raise MeasureError(f"the test pin read {readings[code]:.6f} V in the search and "
                           f"{again:.6f} V in the check at code {code}")

    print(f"code = {code}")
    for index, supply in enumerate(SUPPLIES):
        vref = float(column(read_wrdata(folder / f"trimmed_{index}.txt"), "v(vref)")[0])
        regulating(vref, f"the trimmed die at {supply} V")
        print(f"vref_error_mv = {(vref - TARGET_V) * 1e3:.4f}")
    for index, supply in enumerate(SUPPLIES):
        sweep = read_wrdata(folder / f"tc_{index}.txt")
        temps = column(sweep, "temp-sweep")
        volts = column(sweep, "v(vref)")
        regulating(volts, f"the temperature sweep at {supply} V")
        nominal = float(np.interp(27.0, temps, volts))
        print(f"tc_ppm = {box_tc_ppm(temps, volts, nominal):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, TrimError) as error:
        print(f"trim: no figure: {error}")
        sys.exit(1)
