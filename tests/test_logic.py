"""Tests of the logic bench's reading of Icarus output, and of its refusals."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from corbit.logic import LogicError, read_bench, read_figures, read_reset, total

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


def test_passing_bench():
    assert read_bench(text("bench_pass.txt")) == {"frames": 452, "checks": 9248, "failures": 0}


def test_mismatches_are_counted_not_refused():
    assert read_bench(text("bench_mismatches.txt"))["failures"] == 3


@pytest.mark.parametrize("name, message", [
    ("bench_no_checks.txt", "0 checks"),
    ("bench_no_frames.txt", "0 frames"),
    ("bench_garbled.txt", "not a count"),
    ("bench_negative.txt", "not a count"),
    ("bench_truncated.txt", "failures not printed"),
    ("bench_repeated.txt", "printed twice"),
    ("bench_stranger.txt", "errors"),
    ("bench_more_failures_than_checks.txt", "11 failures in 10 checks"),
    ("bench_vvp_error.txt", "failed run"),
    ("empty.txt", "not printed"),
])
def test_bad_bench_output_is_refused(name, message):
    with pytest.raises(LogicError, match=message):
        read_bench(text(name))


def test_reset_figures():
    assert read_reset(text("reset_pass.txt")) == {"reset_checks": 192, "reset_unknowns": 0}
    assert read_reset(text("reset_unknowns.txt"))["reset_unknowns"] == 6


@pytest.mark.parametrize("name, message", [
    ("reset_no_checks.txt", "no checks"),
    ("reset_too_many.txt", "15 unknown bits in 2 checks"),
    ("bench_pass.txt", "not one of"),
    ("empty.txt", "not printed"),
])
def test_bad_reset_output_is_refused(name, message):
    with pytest.raises(LogicError, match=message):
        read_reset(text(name))


def test_bench_figures_are_not_taken_as_reset_figures():
    with pytest.raises(LogicError):
        read_figures(text("reset_pass.txt"), ("frames", "checks", "failures"))


def test_views_are_summed_in_either_order():
    rtl = {"frames": 452, "checks": 9248, "failures": 0}
    gates = {"frames": 452, "checks": 9250, "failures": 7}
    summed = {"frames": 904, "checks": 18498, "failures": 7}
    assert total([rtl, gates]) == summed
    assert total([gates, rtl]) == summed


def test_views_with_different_figures_are_refused():
    with pytest.raises(LogicError, match="different figures"):
        total([{"failures": 0, "checks": 4}, {"failures": 0}])
    with pytest.raises(LogicError, match="no view"):
        total([])


def run_bench(tmp_path, netlist):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--netlist", str(netlist),
                           "--work", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


@pytest.mark.parametrize("netlist, message", [
    ("broken_netlist.v", "compiling the bench"),
    ("behavioural.v", "not a gate netlist"),
    ("absent.v", "is missing"),
])
def test_bench_exits_non_zero_without_figures(tmp_path, netlist, message):
    result = run_bench(tmp_path, CASES / netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert "failures =" not in result.stdout
