"""Tests of the yield prediction: its confidence bound, draws, headroom, TC tail and TC table."""

import math

import numpy as np
import pytest

from corbit.measure import MeasureError
from model.yield_prediction import (PARAMETERS, chi_square_quantile, draw_deviations, headroom_sigma,
                                    printed, sample_deviations, sigma_bound, tail, tc_rows,
                                    trim_headroom, worst_difference)

WHERE = "tt_temp_27_vdd_1.8"
# printed lines of the model bench for one sample, the figures that the yield reads
MODEL_LOG = """code = {code}
model_code = {model_code}
vbe2_5ua_mv = {vbe2}
delta_vbe_5ua_mv = {delta_vbe}
vbe3_1ua_mv = {vbe3}
r2_over_r1 = {r2}
ladder_unit_ratio = {unit}
rp_over_r1 = {rp}
rs3_over_r1 = {rs3}
rc_over_r1 = {rc}
mirror_ratio = {mirror}
pm4_ratio = {pm4}
vos_mv = {vos}
model_tc_ppm = {tc}
"""
TRIM_LOG = """code = {code}
vref_error_mv = 1.0
vref_error_mv = 1.1
vref_error_mv = 1.2
tc_ppm = {low}
tc_ppm = {tc}
tc_ppm = {high}
"""


# chi-square bound, against printed tables

@pytest.mark.parametrize("probability, dof, quantile", [
    (0.05, 29, 17.708), (0.95, 29, 42.557), (0.025, 29, 16.047), (0.05, 10, 3.940), (0.5, 2, 2 * math.log(2)),
])
def test_chi_square_quantile_known_answer(probability, dof, quantile):
    assert chi_square_quantile(probability, dof) == pytest.approx(quantile, abs=1e-3)


def test_sigma_bound_known_answer():
    # 30 samples at 95 %: sqrt(29 / 17.708)
    assert sigma_bound(30) == pytest.approx(1.2797, abs=1e-4)
    assert sigma_bound(30, 0.975) == pytest.approx(math.sqrt(29 / 16.047), abs=1e-4)
    with pytest.raises(MeasureError):
        sigma_bound(2)


# samples read from the run folders

def write_samples(run, values, bench="model", template=MODEL_LOG, where=WHERE):
    for sample, figures in enumerate(values, start=1):
        folder = run / "spec" / bench / f"{where}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(template.format(**figures))
    return [run / "spec" / bench / f"{where}_sample_{k}" for k in range(1, len(values) + 1)]


def model_figures(k, code=8, tc=60.0):
    # vos falls as the mirror ratio rises, as when PM1 is the strong device of the three
    return {"code": code, "model_code": code, "vbe2": 721.8 + 0.1 * (k % 3 - 1), "delta_vbe": 54.6 + 0.01 * (k % 2),
            "vbe3": 679.6 + 0.05 * math.cos(k), "r2": 7.69 * (1 + 0.002 * ((k % 5) - 2)),
            "unit": 1 + 0.001 * ((k % 4) - 1.5), "rp": 81.4 * (1 + 0.002 * math.sin(2 * k)),
            "rs3": 40.7 * (1 + 0.003 * math.cos(5 * k)), "rc": 11.1 * (1 + 0.005 * math.sin(7 * k)),
            "mirror": 0.978 * (1 + 0.004 * math.sin(k)), "pm4": 0.5 * (1 + 0.004 * math.cos(2 * k)),
            "vos": -0.5 * math.sin(k) + 0.1 * math.cos(3 * k), "tc": tc}


def test_sample_deviations_known_answer(tmp_path):
    values = [model_figures(k) for k in range(30)]
    rows = sample_deviations(write_samples(tmp_path, values))
    assert rows.shape == (30, len(PARAMETERS))
    mirror = np.array([v["mirror"] for v in values])
    assert rows[:, 8] == pytest.approx(mirror / mirror.mean() - 1, abs=1e-12)
    assert rows[:, 10] == pytest.approx([v["vos"] * 1e-3 for v in values], abs=1e-12)
    assert rows[:, 0] == pytest.approx([v["vbe2"] * 1e-3 for v in values], abs=1e-12)


@pytest.mark.parametrize("broken", ["missing figure", "not a number", "twice", "no folder"])
def test_bad_samples_are_refused(tmp_path, broken):
    folders = write_samples(tmp_path, [model_figures(k) for k in range(30)])
    log = folders[7] / "command.log"
    if broken == "missing figure":
        log.write_text(log.read_text().replace("vos_mv", "vos"))
    elif broken == "not a number":
        log.write_text(log.read_text().replace("vos_mv = ", "vos_mv = 0.1.2"))
    elif broken == "twice":
        log.write_text(log.read_text() + "vos_mv = 0.3\n")
    else:
        log.unlink()
        folders[7].rmdir()
    with pytest.raises(MeasureError):
        sample_deviations(folders)


def test_printed_keeps_repeats_in_order(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(TRIM_LOG.format(code=8, low=70.0, tc=66.0, high=62.0) + "trim: a line of words\n")
    assert printed(path)["tc_ppm"] == [70.0, 66.0, 62.0]
    path.write_text("tc_ppm = nan\n")
    with pytest.raises(MeasureError):
        printed(path)


# dice

def test_draws_keep_covariance_at_its_bound():
    rng = np.random.default_rng(3)
    mixing = np.array([[1.0, 0.0, 0.0], [0.8, 0.6, 0.0], [-0.5, 0.2, 0.3]]) * 1e-3
    rows = rng.standard_normal((30, 3)) @ mixing.T
    draws, covariance, factor = draw_deviations(rows, 200_000, np.random.default_rng(1))
    expected = np.cov(rows, rowvar=False) * 1.2797 ** 2
    assert factor == pytest.approx(1.2797, abs=1e-4)
    assert covariance == pytest.approx(expected, rel=1e-3)
    assert np.std(draws, axis=0, ddof=1) == pytest.approx(np.sqrt(np.diag(expected)), rel=0.01)
    correlation = np.corrcoef(draws, rowvar=False)
    assert correlation == pytest.approx(np.corrcoef(rows, rowvar=False), abs=0.01)
    assert np.mean(draws, axis=0) == pytest.approx(np.zeros(3), abs=1e-5)


# headroom and TC tail

def test_headroom_known_answer():
    # margins 3, 5 and 7 mV: mean 5, sigma 2
    assert headroom_sigma([0.003, 0.005, 0.007]) == pytest.approx(2.5)
    assert headroom_sigma([0.007, 0.003, 0.005]) == pytest.approx(2.5)
    assert headroom_sigma([-0.003, -0.005, -0.007]) == pytest.approx(-2.5)


def test_trim_headroom_ends_in_both_orders():
    # code 15 sits 60 mV above the target with 10 mV of spread, code 0 50 mV below with 5 mV
    top = 1.26 + np.array([-0.01, 0.0, 0.01])
    bottom = 1.15 + np.array([-0.005, 0.0, 0.005])
    low, high = trim_headroom(top, bottom)
    assert (low, high) == pytest.approx((6.0, 10.0))
    low, high = trim_headroom(bottom, top)
    assert (low, high) == pytest.approx((-10.0, -6.0))
    assert trim_headroom(top, bottom, bound=2.0) == pytest.approx((3.0, 5.0))


@pytest.mark.parametrize("margins", [[0.001, 0.002], [0.001, np.nan, 0.002], [0.001, 0.001, 0.001]])
def test_headroom_needs_spread(margins):
    with pytest.raises(MeasureError):
        headroom_sigma(margins)


def test_tail_known_answer():
    tcs = [39.0, 41.0, 149.0, 151.0, np.inf]
    assert tail(tcs, 40.0) == 4
    assert tail(tcs, 150.0) == 2
    with pytest.raises(MeasureError):
        tail([], 40.0)


# model TC beside the trim bench's

def tc_runs(tmp_path, model_tcs, trim_tcs, codes=None):
    codes = codes or [8] * len(model_tcs)
    write_samples(tmp_path / "model", [model_figures(k, code, tc) for k, (code, tc) in enumerate(zip(codes, model_tcs))])
    write_samples(tmp_path / "trim", [{"code": 8, "low": tc + 5, "tc": tc, "high": tc - 5} for tc in trim_tcs],
                  "trim", TRIM_LOG)
    return tmp_path / "model", tmp_path / "trim"


def test_tc_rows_take_the_trim_tc_at_1v8(tmp_path):
    rows = tc_rows(*tc_runs(tmp_path, [60.0 + k for k in range(30)], [61.0 + k for k in range(30)]))
    assert len(rows) == 30
    assert rows[4] == ("tt", 5, 8, 8, 65.0, 64.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_in_both_orders(tmp_path, order):
    model = [60.0] * 30
    model[3], model[20] = 58.0, 63.5
    if order < 0:
        model = model[::-1]
    rows = tc_rows(*tc_runs(tmp_path, model, [60.0] * 30))
    assert worst_difference(rows)[1] == (21 if order > 0 else 10)


def test_tc_rows_refuse_another_die(tmp_path):
    codes = [8] * 30
    codes[12] = 9
    with pytest.raises(MeasureError, match="different codes"):
        tc_rows(*tc_runs(tmp_path, [60.0] * 30, [60.0] * 30, codes))


@pytest.mark.parametrize("broken", ["two supplies", "missing sample", "no runs"])
def test_tc_rows_refuse_broken_runs(tmp_path, broken):
    model_run, trim_run = tc_runs(tmp_path, [60.0] * 30, [60.0] * 30)
    log = trim_run / "spec" / "trim" / f"{WHERE}_sample_9" / "command.log"
    if broken == "two supplies":
        log.write_text(log.read_text().replace("tc_ppm = 55.0\n", ""))
    elif broken == "missing sample":
        log.unlink()
        log.parent.rmdir()
    else:
        model_run, trim_run = tmp_path / "none", tmp_path / "none"
    with pytest.raises(MeasureError):
        tc_rows(model_run, trim_run)


def test_judge_trims_each_die_on_its_own_readings():
    from test_model import synthetic_record
    from model.corbit_model import CorbitModel
    from model.yield_prediction import judge

    model = CorbitModel(synthetic_record())
    # the third die's R2 is 3 % high, which moves its untrimmed VREF up and its code down
    rows = np.zeros((3, len(PARAMETERS)))
    rows[2, 3] = 0.03
    dice = judge(model, rows)
    ideal = model.trimmed_code()
    assert dice["code"][:2] == [ideal, ideal]
    assert dice["code"][2] < ideal
    assert dice["code0_v"][0] == pytest.approx(float(model.vref(0)), abs=1e-9)
    assert dice["code15_v"][0] == pytest.approx(float(model.vref(15)), abs=1e-9)
    assert dice["untrimmed_mv"][2] > dice["untrimmed_mv"][0] + 10
    assert dice["tc_ppm"][0] == pytest.approx(model.tc_ppm(ideal))
    assert model.deviation.r2_relative == 0.0
