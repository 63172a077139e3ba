"""Tests of the production trim procedure."""

import os
import shlex
import subprocess
from pathlib import Path

import pytest

from corbit.procedure import (COMMAND, TrimError, check_table, frame_bits, main, pick_code,
                              read_table, vrefbuf_offset)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "procedure"


def table(name):
    return read_table(CASES / name)


def test_known_answer():
    # code 9 is +3.1 mV off and code 8 -3.8 mV, and dropping the absolute value or
    # flipping the sign of the error would pick code 0
    assert pick_code(table("nominal.csv")) == 9


def test_target_is_honoured():
    # twice the target or half of it lands on the table's ends
    assert pick_code(table("nominal.csv"), target=2.4) == 15
    assert pick_code(table("nominal.csv"), target=0.6) == 0


def test_uneven_table_in_both_orders():
    rows = table("uneven.csv")
    assert pick_code(rows) == 8
    assert pick_code(list(reversed(rows))) == 8


def test_tie_goes_to_lower_code():
    rows = [(code, 1.140625 + 0.0078125 * code) for code in range(16)]
    # codes 3 and 4 read 1.1640625 and 1.171875 V, exactly as far from 1.16796875 V
    assert pick_code(rows, target=1.16796875) == 3
    assert pick_code(list(reversed(rows)), target=1.16796875) == 3


def test_rows_are_taken_in_code_order():
    # the rows of codes 8 and 9 stand in each other's place, with the right readings
    rows = table("rows_out_of_order.csv")
    assert pick_code(rows) == 9
    assert pick_code(list(reversed(rows))) == 9


@pytest.mark.parametrize("name, code", [("step_12p9.csv", 8), ("step_3p1.csv", 9)])
def test_steps_inside_the_band_pass(name, code):
    # 12.9 and 3.1 mV lie just inside 0.5 to 1.5 times 8 mV, widened by 1 mV
    assert pick_code(table(name)) == code
    assert pick_code(list(reversed(table(name)))) == code


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("name, words", [
    ("swapped.csv", "do not rise with the code: 1.1962 V at code 9 after 1.2031 V at code 8"),
    ("flat.csv", "do not rise with the code: 1.2 V at code 1 after 1.2 V at code 0"),
    ("dead.csv", "reading 0.6 V at code [0-9]+ is outside 0.9 to 1.5 V"),
    ("double_step.csv", "step from code 11 to 12 is 16.00 mV, outside 3.0 to 13.0 mV"),
    ("step_13p1.csv", "step from code 4 to 5 is 13.10 mV"),
    ("step_2p9.csv", "step from code 4 to 5 is 2.90 mV"),
])
def test_garbled_table_is_refused(name, words, order):
    rows = table(name)
    if order == "descending":
        rows = list(reversed(rows))
    with pytest.raises(TrimError, match=words):
        pick_code(rows)


@pytest.mark.parametrize("name, words", [
    ("missing.csv", "no reading"),
    ("repeated.csv", "measured twice"),
    ("out_of_range_code.csv", "outside 0 to 15"),
    ("out_of_range_volts.csv", "3.3 V at code 11 is outside 0.9 to 1.5 V"),
])
def test_bad_table_is_refused(name, words):
    with pytest.raises(TrimError, match=words):
        pick_code(table(name))


@pytest.mark.parametrize("name", ["garbled.csv", "empty_reading.csv"])
def test_garbled_reading_is_refused(name):
    with pytest.raises(TrimError, match="not a number"):
        read_table(CASES / name)


@pytest.mark.parametrize("rows, words", [
    ([(8, float("nan"))], "outside"),
    ([(8, "1.2")], "not a number"),
    ([(8.0, 1.2)], "not an integer"),
    ([(8, 1.2, 0.0)], "not a .code, volts. pair"),
])
def test_bad_rows_are_refused(rows, words):
    with pytest.raises(TrimError, match=words):
        check_table(rows)


def test_missing_file_is_refused(tmp_path, capsys):
    assert main([str(tmp_path / "absent.csv")]) == 1
    assert "trim refused" in capsys.readouterr().err


def test_command_line(capsys):
    assert main([str(CASES / "nominal.csv")]) == 0
    assert capsys.readouterr().out.strip() == "9"
    assert main([str(CASES / "garbled.csv")]) == 1


def test_frame_bits():
    assert frame_bits(8) == [0, 1, 1, 1, 0, 0, 0]
    assert frame_bits(1, select="vbe", override=False) == [1, 0, 0, 0, 0, 0, 1]
    assert frame_bits(6, select="open") == [0, 0, 1, 0, 1, 1, 0]
    assert frame_bits(9, select="vrefbuf") == [1, 1, 1, 1, 0, 0, 1]
    with pytest.raises(ValueError):
        frame_bits(16)
    with pytest.raises(ValueError):
        frame_bits(3, select="test")


# Buffer offset at the picked code
# nominal.csv reads 1.2031 V at code 9 and 1.1962 V at code 8, so an offset taken at the
# wrong code is off by about 7 mV.

@pytest.mark.parametrize("reading, offset_mv", [(1.2035, 0.4), (1.2024, -0.7)])
def test_vrefbuf_offset_known_answer(reading, offset_mv):
    code, offset = vrefbuf_offset(table("nominal.csv"), reading)
    assert code == 9
    assert offset * 1e3 == pytest.approx(offset_mv, abs=1e-9)


def test_vrefbuf_offset_in_both_orders():
    rows = table("uneven.csv")
    forward = vrefbuf_offset(rows, 1.2)
    assert vrefbuf_offset(list(reversed(rows)), 1.2) == forward
    assert forward[0] == 8


@pytest.mark.parametrize("reading, words", [
    (0.0, "0.0 V is outside 0.9 to 1.5 V"),
    (1.8, "1.8 V is outside"),
    (float("nan"), "outside"),
    ("1.2", "not a number"),
    (None, "not a number"),
    (True, "not a number"),
])
def test_bad_vrefbuf_reading_is_refused(reading, words):
    with pytest.raises(TrimError, match=words):
        vrefbuf_offset(table("nominal.csv"), reading)


def test_vrefbuf_offset_needs_a_good_table():
    with pytest.raises(TrimError, match="measured twice"):
        vrefbuf_offset(table("repeated.csv"), 1.2)


# The documented command, run as a tester would from the project's root

def run_as_tester(command):
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    return subprocess.run(shlex.split(command), cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


@pytest.mark.parametrize("document", ["README.md", "doc/datasheet.rst"])
def test_documents_give_the_command(document):
    text = (ROOT / document).read_text()
    assert f"{COMMAND} TABLE\n" in text
    assert f"{COMMAND} TABLE --vrefbuf VOLTS\n" in text


def test_command_prints_the_code():
    result = run_as_tester(f"{COMMAND} tests/cases/procedure/nominal.csv")
    assert (result.returncode, result.stdout, result.stderr) == (0, "9\n", "")


def test_command_prints_the_code_and_offset():
    result = run_as_tester(f"{COMMAND} tests/cases/procedure/nominal.csv --vrefbuf 1.2024")
    assert (result.returncode, result.stdout, result.stderr) == (0, "9\n-0.700\n", "")


@pytest.mark.parametrize("reading", ["0.0", "abc", ""])
def test_command_refuses_a_bad_vrefbuf_reading(reading):
    result = run_as_tester(f"{COMMAND} tests/cases/procedure/nominal.csv --vrefbuf '{reading}'")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("trim refused: VREFBUF reading")


@pytest.mark.parametrize("name", ["dead.csv", "swapped.csv", "garbled.csv", "absent.csv"])
def test_command_refuses_a_bad_table(name):
    result = run_as_tester(f"{COMMAND} tests/cases/procedure/{name}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("trim refused:")


def test_procedure_run_as_a_file_names_the_command():
    result = run_as_tester("python3 corbit/procedure.py tests/cases/procedure/nominal.csv")
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"{COMMAND} TABLE [--vrefbuf VOLTS]" in result.stderr
