"""Production trim procedure: pick the code whose test-pin voltage lies nearest 1.200 V."""

import argparse
import csv
import math
import sys

TARGET_V = 1.200
CODES = range(16)

# A test-pin reading outside this window is a broken contact or a dead part, not a trim point.
READING_MIN_V = 0.0
READING_MAX_V = 2.0


SELECTS = {"open": (0, 0), "vref": (0, 1), "vbe": (1, 0)}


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
        if not math.isfinite(volts) or not READING_MIN_V <= volts <= READING_MAX_V:
            raise TrimError(f"reading {volts} V at code {code} is outside "
                            f"{READING_MIN_V} to {READING_MAX_V} V")
        readings[code] = float(volts)

    missing = [code for code in CODES if code not in readings]
    if missing:
        raise TrimError(f"codes {missing} have no reading")
    return readings


def pick_code(table, target=TARGET_V):
    """Return the code nearest the target; a tie goes to the lower code."""
    readings = check_table(table)
    return min(CODES, key=lambda code: (abs(readings[code] - target), code))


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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="CSV of code,volts from the tester")
    parser.add_argument("--target", type=float, default=TARGET_V)
    args = parser.parse_args(argv)
    try:
        code = pick_code(read_table(args.table), args.target)
    except (TrimError, OSError) as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
