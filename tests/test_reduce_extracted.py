"""Tests of the finger merge applied to the extracted core."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

from reduce_extracted import NetlistError, main, ports, reduce  # noqa: E402

CASES = Path(__file__).parent / "cases" / "extracted"


def reduced(name, port_names=("VDD", "VSS", "g", "out")):
    return reduce((CASES / name).read_text().splitlines(), "cell", list(port_names))


def test_fingers_of_one_device_are_merged():
    lines = reduced("fingers.spice")
    assert lines[0] == ".subckt cell VDD VSS g out"
    assert lines[-1] == ".ends cell"
    transistors = [line for line in lines if line.startswith("xm")]
    # X0 and X1 are one device drawn both ways round; X2 has another length
    assert transistors == [
        "xm0 a_1_2_ g out VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29",
        "xm1 a_1_2_ g out VDD sky130_fd_pr__pfet_01v8 w=20 l=6 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58",
    ]


def test_dummies_go_and_everything_else_stays():
    lines = reduced("fingers.spice")
    assert not any("VDD VDD VDD VDD" in line or "VSS VSS VSS" in line for line in lines)
    assert "xd0 out a_1_2_ VSS sky130_fd_pr__res_high_po_2p85 l=6" in lines
    assert "c1 g out 12.5f" in lines
    assert "c0 VSS a_1_2_ 0.3f" in lines


def test_every_order_of_one_extraction_gives_one_netlist():
    first, second = reduced("order_a.spice"), reduced("order_b.spice")
    assert first == second
    assert [line for line in first if line.startswith(("xd", "c"))] == [
        "xd0 a_1_2_ VSS VSS sky130_fd_pr__res_high_po_2p85 l=6",
        "xd1 out a_1_2_ VSS sky130_fd_pr__res_high_po_2p85 l=6",
        "c0 VDD out 1.75f",
        "c1 VSS a_1_2_ 0.3f",
        "c2 VSS g 0.02f",
        "c3 a_1_2_ g 0",
        "c4 g out 12.5f",
    ]
    assert [line for line in first if line.startswith("xm")] == [
        "xm0 a_1_2_ g out VDD sky130_fd_pr__pfet_01v8 w=20 l=6 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58",
    ]


def test_ports_come_from_the_schematic():
    assert ports(CASES / "schematic.spice", "cell") == ["VDD", "VSS", "g", "out"]
    with pytest.raises(NetlistError, match="no subcircuit"):
        ports(CASES / "schematic.spice", "other")


def test_a_port_missing_from_the_layout_is_refused():
    with pytest.raises(NetlistError, match=r"ports \['PD'\]"):
        reduced("fingers.spice", ("VDD", "VSS", "g", "out", "PD"))


@pytest.mark.parametrize("name, words", [
    ("no_area.spice", "without ad"),
    ("short_capacitor.spice", "capacitor without"),
    ("unended.spice", "no complete subcircuit"),
    ("bad_value.spice", "not a number"),
])
def test_garbled_extraction_is_refused(name, words):
    with pytest.raises(NetlistError, match=words):
        reduced(name)


def test_command_line(tmp_path):
    target = tmp_path / "cell.spice"
    main(["reduce", str(CASES / "fingers.spice"), str(CASES / "schematic.spice"), "cell", str(target)])
    assert target.read_text().splitlines()[1] == ".subckt cell VDD VSS g out"
    with pytest.raises(SystemExit, match="reduce_extracted"):
        main(["reduce", str(CASES / "absent.spice"), str(CASES / "schematic.spice"), "cell",
              str(target)])
