"""Tests of the production trim procedure."""

from pathlib import Path

import pytest

from corbit.procedure import TrimError, check_table, frame_bits, main, pick_code, read_table

CASES = Path(__file__).parent / "cases" / "procedure"


def table(name):
    return read_table(CASES / name)


def test_known_answer():
    # code 9 is +3.1 mV off and code 8 -3.8 mV; dropping the absolute value or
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
    rows = [(code, 1.0 + 0.0625 * code) for code in range(16)]
    # codes 3 and 4 read 1.1875 and 1.25 V, exactly as far from 1.21875 V
    assert pick_code(rows, target=1.21875) == 3
    assert pick_code(list(reversed(rows)), target=1.21875) == 3


@pytest.mark.parametrize("name, words", [
    ("missing.csv", "no reading"),
    ("repeated.csv", "measured twice"),
    ("out_of_range_code.csv", "outside 0 to 15"),
    ("out_of_range_volts.csv", "outside 0.0 to 2.0 V"),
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
    with pytest.raises(ValueError):
        frame_bits(16)
    with pytest.raises(ValueError):
        frame_bits(3, select="test")
