"""Production trim procedure: pick the code whose test-pin voltage lies nearest 1.200 V, and
read the buffer's offset at that code."""

import argparse
import csv
import math
import sys

COMMAND = "python3 -m corbit.procedure"

# Run as a file, Python puts corbit/ itself on the path, and the package cannot be imported.
if not __package__:
    sys.exit(f"run the procedure from the project's root as: {COMMAND} TABLE [--vrefbuf VOLTS]")

from corbit.regulation import REGULATING_V  # noqa: E402

TARGET_V = 1.200
CODES = range(16)

# The specification's step band, 0.5 to 1.5 times the nominal 8 mV, is widened by 1 mV at
# both ends, because a step is the difference of two readings and each may be off by the
# test pin's 0.5 mV.
NOMINAL_STEP_V = 0.008
TEST_PIN_ERROR_V = 0.0005
STEP_MIN_V = 0.5 * NOMINAL_STEP_V - 2 * TEST_PIN_ERROR_V
STEP_MAX_V = 1.5 * NOMINAL_STEP_V + 2 * TEST_PIN_ERROR_V


SELECTS = {"open": (0, 0), "vref": (0, 1), "vbe": (1, 0), "vrefbuf": (1, 1)}


def frame_bits(code, select="vref", override=True):
    """The 7 TDI bits of one tester-port frame, in shift order: sel[1:0], override, code[3:0]."""
    if code not in CODES:
        raise ValueError(f"code {code} is outside {CODES.start} to {CODES.stop - 1}")
    if select not in SELECTS:
        raise ValueError(f"select {select!r} is not one of {sorted(SELECTS)}")
    return [*SELECTS[select], int(bool(override)), *((code >> bit) & 1 for bit in (3, 2, 1, 0))]


class TrimError(ValueError):
    """A code table that the procedure refuses to trim from."""


def check_table(table):
    """Return the table as {code: volts}, or raise TrimError naming what is wrong."""
    low, high = REGULATING_V
    readings = {}
    for row in table:
        if len(row) != 2:
            raise TrimError(f"row {row!r} is not a (code, volts) pair")
        code, volts = row
        if isinstance(code, bool) or not isinstance(code, int):
            raise TrimError(f"code {code!r} is not an integer")
        if code not in CODES:
            raise TrimError(f"code {code} is outside {CODES.start} to {CODES.stop - 1}")
        if code in readings:
            raise TrimError(f"code {code} is measured twice")
        if isinstance(volts, bool) or not isinstance(volts, (int, float)):
            raise TrimError(f"reading {volts!r} at code {code} is not a number")
        if not math.isfinite(volts) or not low <= volts <= high:
            raise TrimError(f"reading {volts} V at code {code} is outside {low} to {high} V, "
                            f"where the core regulates")
        readings[code] = float(volts)

    missing = [code for code in CODES if code not in readings]
    if missing:
        raise TrimError(f"codes {missing} have no reading")

    # steps in code order, whatever the order of the rows
    for code in CODES[:-1]:
        below, above = readings[code], readings[code + 1]
        step = above - below
        if step <= 0:
            raise TrimError(f"readings do not rise with the code: {above} V at code {code + 1} "
                            f"after {below} V at code {code}")
        if not STEP_MIN_V <= step <= STEP_MAX_V:
            raise TrimError(f"step from code {code} to {code + 1} is {step * 1e3:.2f} mV, "
                            f"outside {STEP_MIN_V * 1e3:.1f} to {STEP_MAX_V * 1e3:.1f} mV")
    return readings


def pick_code(table, target=TARGET_V):
    """Return the code nearest the target, or the lower of two codes that tie."""
    readings = check_table(table)
    return min(CODES, key=lambda code: (abs(readings[code] - target), code))


def vrefbuf_offset(table, reading, target=TARGET_V):
    """Return the picked code and VREFBUF less VREF there, both read on the test pin.

    The reading is taken with sel 11 and BUFEN high after the trim. Its mux leg is the same
    size as the one for VREF, so most of the test pin's error cancels against the table's
    reading at the same code.
    """
    code = pick_code(table, target)
    low, high = REGULATING_V
    if isinstance(reading, bool) or not isinstance(reading, (int, float)):
        raise TrimError(f"VREFBUF reading {reading!r} is not a number")
    if not math.isfinite(reading) or not low <= reading <= high:
        raise TrimError(f"VREFBUF reading {reading} V is outside {low} to {high} V, so the "
                        f"buffer is not following VREF (BUFEN low or the buffer dead)")
    return code, float(reading) - check_table(table)[code]


def read_table(path):
    """Read a tester log of 'code,volts' lines (a header line is allowed)."""
    table = []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.reader(handle), start=1):
            if not row or row[0].strip().startswith("#"):
                continue
            if not table and row[0].strip().lower() == "code":
                continue
            if len(row) != 2:
                raise TrimError(f"{path}:{number}: expected 'code,volts', got {row!r}")
            try:
                code = int(row[0])
            except ValueError:
                raise TrimError(f"{path}:{number}: code {row[0]!r} is not an integer") from None
            try:
                volts = float(row[1])
            except ValueError:
                raise TrimError(f"{path}:{number}: reading {row[1]!r} is not a number") from None
            table.append((code, volts))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("table", help="CSV of code,volts from the tester")
    parser.add_argument("--target", type=float, default=TARGET_V)
    parser.add_argument("--vrefbuf", metavar="VOLTS",
                        help="TEST read with sel 11 after the trim, to print the buffer's offset")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        if args.vrefbuf is None:
            print(pick_code(table, args.target))
            return 0
        try:
            reading = float(args.vrefbuf)
        except ValueError:
            raise TrimError(f"VREFBUF reading {args.vrefbuf!r} is not a number") from None
        code, offset = vrefbuf_offset(table, reading, args.target)
    except (TrimError, OSError) as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    print(code)
    print(f"{offset * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
