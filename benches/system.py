#!/usr/bin/env python3
"""Corbit system bench: trim the whole circuit through its tester port, then run it from the fuse code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from corbit import ngspice  # noqa: E402
from corbit.figures import regulating  # noqa: E402
from corbit.measure import MeasureError, column, read_wrdata, window_mean  # noqa: E402
from corbit.procedure import (CODES, TARGET_V, TrimError, frame_bits, pick_code,  # noqa: E402
                              vrefbuf_offset)

EDGE = 5e-9
BIT = 200e-9             # TCK at 5 MHz, a tester's pace rather than the port's 20 MHz
FRAME = 20e-6            # at slow the test pin takes up to 16.3 us after the 7th edge to settle within 10 uV
TEN_RISE = 20e-6
FIRST_FRAME = 30e-6
READ = 2e-6              # the tester averages the last 2 us of each frame
FUSE_RUN = 150e-6

CIRCUIT = """
* supply ramp and pins, each pin through 1 kohm
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd_src 0 0
rpd pd_src pd 1k
rbufen vdd bufen 1k
e3 t3_src 0 vdd 0 {b3}
e2 t2_src 0 vdd 0 {b2}
e1 t1_src 0 vdd 0 {b1}
e0 t0_src 0 vdd 0 {b0}
r3 t3_src t3 1k
r2 t2_src t2 1k
r1 t1_src t1 1k
r0 t0_src t0 1k
vten ten_src 0 {ten}
vtck tck_src 0 {tck}
vtdi tdi_src 0 {tdi}
rten ten_src ten 1k
rtck tck_src tck 1k
rtdi tdi_src tdi 1k

xdut vdd 0 pd bufen t3 t2 t1 t0 ten tck tdi vref vrefbuf test corbit

* loads: VREF's own, the ADC pin on VREFBUF, and the tester on TEST
cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p
.save v(vref) v(vrefbuf) v(tester) i(vdd)
* Gear integration with tight relative and truncation-error tolerances: with the
* defaults the flip-flops of the logic took wrong values at clock edges (see the design notes).
.option method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The step may grow to 100 ns between edges. The clock edges set the run time, and the
* readings moved by less than 0.1 uV against a 20 ns limit.
tran 20n {stop} 0 100n
wrdata {table} v(vref) v(vrefbuf) v(tester) i(vdd)
.endc
.end
"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"


def port_waves(vdd, frames):
    """TCK and TDI for the frames given as bit lists, one every FRAME from FIRST_FRAME."""
    clock = [(0.0, 0.0)]
    data = [(0.0, 0.0)]
    level = 0
    for frame, bits in enumerate(frames):
        start = FIRST_FRAME + frame * FRAME
        for slot, bit in enumerate(bits):
            slot_start = start + slot * BIT
            if bit != level:
                data += [(slot_start, level * vdd), (slot_start + EDGE, bit * vdd)]
                level = bit
            rise = slot_start + BIT / 2
            clock += [(rise, 0.0), (rise + EDGE, vdd), (slot_start + BIT, vdd),
                      (slot_start + BIT + EDGE, 0.0)]
    return pwl(clock), pwl(data)


def deck(title, vdd, fuse, ten, tck, tdi, stop, table):
    bits = {f"b{bit}": (fuse >> bit) & 1 for bit in range(4)}
    return (f"* {title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{ngspice.level_text()}\n"
            + CIRCUIT.format(vdd=vdd, ten=ten, tck=tck, tdi=tdi, stop=stop, table=table, **bits))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # trim through the tester port, fuses blank
    tck, tdi = port_waves(vdd, [frame_bits(code) for code in CODES])
    ten = pwl([(0, 0), (TEN_RISE, 0), (TEN_RISE + EDGE, vdd)])
    stop = FIRST_FRAME + len(CODES) * FRAME + BIT  # one bit past the last read window
    ngspice.run(deck("Corbit trim through the tester port", vdd, 0, ten, tck, tdi,
                     f"{stop:.9g}", "port.txt"), folder, "port", ["port.txt"])
    port = read_wrdata(folder / "port.txt")
    time = column(port, "time")
    table = []
    for frame, code in enumerate(CODES):
        end = FIRST_FRAME + (frame + 1) * FRAME
        table.append((code, window_mean(time, column(port, "v(tester)"), end - READ, end)))
    code = pick_code(table)

    # Fuses blown to the pick
    # One frame with sel 11 and the fuse code puts VREFBUF on TEST for the offset reading,
    # then TEN falls and the part runs as in the application.
    tck, tdi = port_waves(vdd, [frame_bits(code, select="vrefbuf", override=False)])
    buffer_read = FIRST_FRAME + FRAME
    ten = pwl([(0, 0), (TEN_RISE, 0), (TEN_RISE + EDGE, vdd), (buffer_read, vdd),
               (buffer_read + EDGE, 0)])
    ngspice.run(deck("Corbit run from the fuse code", vdd, code, ten, tck, tdi,
                     f"{FUSE_RUN:.9g}", "fuse.txt"), folder, "fuse", ["fuse.txt"])
    fuse = read_wrdata(folder / "fuse.txt")
    time = column(fuse, "time")
    vref = window_mean(time, column(fuse, "v(vref)"), FUSE_RUN - 10e-6, FUSE_RUN)
    regulating(vref, "the fuse-code run")
    vrefbuf = window_mean(time, column(fuse, "v(vrefbuf)"), FUSE_RUN - 10e-6, FUSE_RUN)
    idd = -window_mean(time, column(fuse, "i(vdd)"), FUSE_RUN - 10e-6, FUSE_RUN)
    buffer_reading = window_mean(time, column(fuse, "v(tester)"), buffer_read - READ, buffer_read)

    print(f"code = {code}")
    print(f"vref_v = {vref:.6f}")
    print(f"vref_error_mv = {(vref - TARGET_V) * 1e3:.4f}")
    print(f"idd_ua = {idd * 1e6:.4f}")
    print(f"vrefbuf_v = {vrefbuf:.6f}")
    print(f"vrefbuf_error_mv = {(vrefbuf - vref) * 1e3:.4f}")

    # a refused buffer reading fails the run, because the part's second output is dead
    try:
        _, offset = vrefbuf_offset(table, buffer_reading)
    except TrimError as error:
        print(f"system: VREFBUF through TEST: {error}", file=sys.stderr)
        return 1
    print(f"vrefbuf_offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, TrimError) as error:
        print(f"system: no figure: {error}")
        sys.exit(1)
