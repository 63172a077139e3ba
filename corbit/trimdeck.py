"""corbit_analog with its pins and tester load, and the tester's search over the 16 codes."""

import os
import re

from corbit import ngspice
from corbit.measure import MeasureError, column, read_wrdata

CIRCUIT = """
* supply and pins, each pin through 1 kohm
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
* BUFEN low, because the buffer's load on VREF is a gate and these DC temperature sweeps
* converge from scratch at every point, which the enabled buffer made half again as slow.
rbufen bufen 0 1k
e3 c3_src 0 vdd 0 {b3}
e2 c2_src 0 vdd 0 {b2}
e1 c1_src 0 vdd 0 {b1}
e0 c0_src 0 vdd 0 {b0}
r3 c3_src c3 1k
r2 c2_src c2 1k
r1 c1_src c1 1k
r0 c0_src c0 1k
esv sv_src 0 vdd 0 {select}
rsv sv_src sv 1k
rsb sb 0 1k
rsbuf sbuf 0 1k

xdut vdd 0 pd bufen c3 c2 c1 c0 sv sb sbuf vref vrefbuf test corbit_analog

* loads: VREF's own, the ADC pin on VREFBUF, and the tester on TEST
cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p
"""

CODE_SWEEP = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = vector(16)
let {name} = vector(16)
let k = 0
while k < 16
  alter @e3[gain] = floor(k/8)
  alter @e2[gain] = floor(k/4) - 2*floor(k/8)
  alter @e1[gain] = floor(k/2) - 2*floor(k/4)
  alter @e0[gain] = k - 2*floor(k/2)
  op
  let const.{name}[k] = {probe}
  let k = k + 1
end
setplot const
setscale {name} code
wrdata {table} {name}
.endc
.end
"""


def header():
    """The sign-off models and cells, and the level above them."""
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{ngspice.level_text(('corbit_analog',))}\n")


def circuit(code, select):
    """The pins set to a code, with VREF on the test pin when select is 1."""
    bits = {f"b{bit}": (code >> bit) & 1 for bit in range(4)}
    return CIRCUIT.format(vdd=os.environ["SIGNOFF_VDD"], select=select, **bits)


OPERATING_POINT = """
.control
set num_threads=1
op
print all > {table}
.endc
.end
"""


def nodesets(folder, name, code, select):
    """.nodeset lines at one operating point of the circuit, to start the decks that follow.

    Every op and every point of a DC sweep starts from scratch in the sign-off's ngspice
    mode (ngbehavior=hsa) and needs gmin stepping there. From these voltages Newton
    converges directly, four times as fast, to the same solution (VREF within 2 nV over a
    temperature sweep at slow).
    """
    table = f"{name}.txt"
    deck = f"* Corbit operating point for the nodesets\n" + header() + circuit(code, select)
    ngspice.run(deck + OPERATING_POINT.format(table=table), folder, name, [table])
    lines = []
    for line in (folder / table).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise MeasureError(f"{folder / table}: unreadable line '{line.strip()}'")
        node, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise MeasureError(f"{folder / table}: '{value}' is not a number")
        if "#" not in node:
            lines.append(f".nodeset v({node})={volts:.9g}")
    if not any(line.startswith(".nodeset v(vref)=") for line in lines):
        raise MeasureError(f"{folder / table}: no vref among the node voltages")
    return "\n".join(lines) + "\n"


def code_sweep(folder, title, name, select, vector, probe):
    """Run one operating point at each of the 16 codes and write vector against code to NAME.txt."""
    deck = (f"* {title}\n" + header() + circuit(0, select)
            + nodesets(folder, f"{name}_nodesets", 0, select)
            + CODE_SWEEP.format(name=vector, probe=probe, table=f"{name}.txt"))
    ngspice.run(deck, folder, name, [f"{name}.txt"])


def search(folder, title):
    """Read the test pin at every code, as the tester does; returns [(code, volts)]."""
    code_sweep(folder, title, "search", 1, "reading", "v(tester)")
    table = read_wrdata(folder / "search.txt")
    return [(int(code), float(volts))
            for code, volts in zip(column(table, "code"), column(table, "reading"))]
