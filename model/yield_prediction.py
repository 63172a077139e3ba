#!/usr/bin/env python3
"""Trim headroom and TC tail of Corbit from the model, over dice drawn from 30 block-run samples."""

import argparse
import math
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from corbit.measure import MeasureError, column, read_wrdata  # noqa: E402
from corbit.procedure import CODES, TARGET_V, TrimError, pick_code  # noqa: E402
from model.corbit_model import TC_TEMPS, Deviation, load  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DICE = 10_000
SEED = 1
SAMPLES = 30
CONFIDENCE = 0.95
TC_LIMIT_PPM = 150.0
# the curvature-corrected core's own row
TC_GOAL_PPM = 40.0
UNTRIMMED_CODE = 8
WHERE = "tt_temp_27_vdd_1.8"
CORNERS = ("tt", "slow", "fast")
# the trim bench prints its TC at 1.62, 1.80 and 1.98 V, in that order
TRIM_SUPPLIES = (1.62, 1.80, 1.98)
TRIM_SUPPLY = 1.80

# printed figure of the model bench, and how a die departs from the nominal one with it
PARAMETERS = {
    "vbe2_5ua_mv": ("vbe2_v", 1e-3, False),
    "delta_vbe_5ua_mv": ("delta_vbe_v", 1e-3, False),
    "vbe3_1ua_mv": ("vbe3_v", 1e-3, False),
    "r2_over_r1": ("r2_relative", 1.0, True),
    "ladder_unit_ratio": ("unit_relative", 1.0, True),
    "rp_over_r1": ("rp_relative", 1.0, True),
    "rs3_over_r1": ("rs3_relative", 1.0, True),
    "rc_over_r1": ("rc_relative", 1.0, True),
    "mirror_ratio": ("mirror_relative", 1.0, True),
    "pm4_ratio": ("pm4_relative", 1.0, True),
    "vos_mv": ("vos_v", 1e-3, False),
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# printed figures of the runs

def printed(path):
    """Every name = number line of one run's log, as {name: [values in order]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {match[1]} is not finite")
            figures.setdefault(match[1], []).append(value)
    return figures


def one(figures, name, path, count=1, index=0):
    values = figures.get(name, [])
    if len(values) != count:
        raise MeasureError(f"{path} prints {name} {len(values)} times, not {count}")
    return values[index]


def sample_folders(run, bench, where=WHERE, count=SAMPLES):
    folders = [Path(run) / "spec" / bench / f"{where}_sample_{k}" for k in range(1, count + 1)]
    missing = [str(folder) for folder in folders if not folder.is_dir()]
    if missing:
        raise MeasureError(f"{len(missing)} of {count} sample runs are missing, first {missing[0]}")
    return folders


# sigma at its upper confidence bound

def chi_square_cdf(x, dof):
    """P(chi-square with dof degrees of freedom <= x), from the series of the lower incomplete gamma."""
    if x <= 0:
        return 0.0
    a, half = dof / 2.0, x / 2.0
    term = total = 1.0 / a
    for k in range(1, 2000):
        term *= half / (a + k)
        total += term
        if term < 1e-16 * total:
            break
    return min(1.0, math.exp(a * math.log(half) - half - math.lgamma(a)) * total)


def chi_square_quantile(probability, dof):
    """x at which the chi-square distribution reaches probability, by bisection."""
    if not 0 < probability < 1 or dof < 1:
        raise MeasureError(f"no chi-square quantile at {probability} with {dof} degrees of freedom")
    low, high = 0.0, dof + 40.0 * math.sqrt(dof) + 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if chi_square_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_bound(samples, confidence=CONFIDENCE):
    """Factor on a sample sigma that gives its one-sided upper confidence bound.

    The sample variance s^2 of n normal samples has (n - 1) s^2 / sigma^2 distributed as
    chi-square with n - 1 degrees of freedom, so sigma is below
    s sqrt((n - 1) / chi2(1 - confidence, n - 1)) with that confidence.
    """
    if samples < 3:
        raise MeasureError(f"{samples} samples give no sigma to bound")
    return math.sqrt((samples - 1) / chi_square_quantile(1 - confidence, samples - 1))


# dice

def sample_deviations(folders):
    """One row a sample of the model's deviations, in volts or relative to the samples' mean."""
    logs = [(folder / "command.log", printed(folder / "command.log")) for folder in folders]
    columns = []
    for figure, (_, scale, relative) in PARAMETERS.items():
        values = np.array([one(figures, figure, path) for path, figures in logs]) * scale
        columns.append(values / np.mean(values) - 1 if relative else values)
    return np.column_stack(columns)


def draw_deviations(rows, dice, rng, confidence=CONFIDENCE):
    """Dice about the nominal die from the samples' joint covariance, every sigma at its bound.

    Scaling the covariance by the square of one factor raises every sigma to its bound
    and keeps the correlations (PM2/PM1 and PM0/PM1 share PM1).
    """
    rows = np.asarray(rows, dtype=float)
    factor = sigma_bound(rows.shape[0], confidence)
    covariance = np.cov(rows, rowvar=False) * factor ** 2
    draws = rng.multivariate_normal(np.zeros(rows.shape[1]), covariance, size=dice, method="cholesky")
    return draws, covariance, factor


def headroom_sigma(margins):
    """How many sigma of spread fit between the dice's mean margin and zero margin."""
    margins = np.asarray(margins, dtype=float)
    if margins.size < 3 or not np.all(np.isfinite(margins)):
        raise MeasureError("the headroom needs three or more finite margins")
    spread = float(np.std(margins, ddof=1))
    if spread <= 0:
        raise MeasureError("the margins have no spread")
    return float(np.mean(margins)) / spread


def trim_headroom(low_ends, high_ends, target=TARGET_V, bound=1.0):
    """Headroom in sigma at each end of the trim range.

    At the low end code 15 must reach the target from below, at the high end code 0 from
    above. bound raises each spread to its upper confidence bound.
    """
    return (headroom_sigma(np.asarray(low_ends) - target) / bound,
            headroom_sigma(target - np.asarray(high_ends)) / bound)


def tail(values, limit):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no TC to judge")
    return int(np.sum(values > limit))


def judge(model, deviations):
    """Each die trimmed by the procedure on its model readings: code, error, ends of the range, TC."""
    fields = [field for field, _, _ in PARAMETERS.values()]
    dice = {"code": [], "error_mv": [], "untrimmed_mv": [], "code0_v": [], "code15_v": [], "tc_ppm": []}
    for row in deviations:
        model.deviation = Deviation(**dict(zip(fields, row)))
        readings = model.readings()
        volts = dict(readings)
        dice["untrimmed_mv"].append((volts[UNTRIMMED_CODE] - TARGET_V) * 1e3)
        dice["code0_v"].append(volts[CODES[0]])
        dice["code15_v"].append(volts[CODES[-1]])
        try:
            code = pick_code(readings)
        except TrimError:
            code = None
        dice["code"].append(code)
        dice["error_mv"].append(np.inf if code is None else (volts[code] - TARGET_V) * 1e3)
        dice["tc_ppm"].append(np.inf if code is None else model.tc_ppm(code))
    model.deviation = Deviation()
    return {name: values if name == "code" else np.array(values) for name, values in dice.items()}


def transistor_ends(folders):
    """Test-pin readings at codes 0 and 15 from each sample's search."""
    low, high = [], []
    for folder in folders:
        table = read_wrdata(folder / "search.txt")
        readings = dict(zip(column(table, "code").astype(int), column(table, "reading")))
        if sorted(readings) != list(CODES):
            raise MeasureError(f"{folder / 'search.txt'} does not hold codes 0 to 15")
        high.append(readings[CODES[0]])
        low.append(readings[CODES[-1]])
    return np.array(low), np.array(high)


# model TC beside the trim bench's

def tc_rows(model_run, trim_run):
    """(corner, sample, code, model's code, trim TC, model TC) for every corner with samples in both runs."""
    rows = []
    for corner in CORNERS:
        where = f"{corner}_temp_27_vdd_1.8"
        present = [(Path(run) / "spec" / bench / f"{where}_sample_1").is_dir()
                   for run, bench in ((model_run, "model"), (trim_run, "trim"))]
        if not any(present):
            continue
        models = sample_folders(model_run, "model", where)
        trims = sample_folders(trim_run, "trim", where)
        for sample, (model_folder, trim_folder) in enumerate(zip(models, trims), start=1):
            model_log, trim_log = model_folder / "command.log", trim_folder / "command.log"
            model_figures, trim_figures = printed(model_log), printed(trim_log)
            code = int(one(trim_figures, "code", trim_log))
            if int(one(model_figures, "code", model_log)) != code:
                raise MeasureError(f"{corner} sample {sample}: the trim and model benches picked "
                                   f"different codes, so they did not run the same die")
            trim_tc = one(trim_figures, "tc_ppm", trim_log, len(TRIM_SUPPLIES), TRIM_SUPPLIES.index(TRIM_SUPPLY))
            rows.append((corner, sample, code, int(one(model_figures, "model_code", model_log)),
                         trim_tc, one(model_figures, "model_tc_ppm", model_log)))
    if not rows:
        raise MeasureError(f"no corner has model and trim samples in {model_run} and {trim_run}")
    return rows


def worst_difference(rows):
    """The row whose model TC is furthest from the trim bench's."""
    return max(rows, key=lambda row: abs(row[5] - row[4]))


# runs

def simulate(bench, samples, out, jobs, schematic):
    command = ["signoff", "sim", "signoff/corbit.toml", bench, "--corner", "tt", "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)] + (["--schematic"] if schematic else [])
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL)
    if done.returncode != 0:
        raise MeasureError(f"signoff sim {bench} stopped with code {done.returncode}")
    return out


def nominal_record(run):
    for where in (WHERE, "tt"):
        path = Path(run) / "spec" / "model" / where / "model.json"
        if path.is_file():
            return path
    raise MeasureError(f"{run} holds no nominal model run at tt")


def report(model, rows, transistors, rng):
    deviations, covariance, factor = draw_deviations(rows, DICE, rng)
    dice = judge(model, deviations)
    sigmas = np.sqrt(np.diag(covariance))
    correlation = covariance / np.outer(sigmas, sigmas)

    print(f"model, tt, {DICE} dice drawn from the joint covariance of {rows.shape[0]} block-run "
          f"samples (seed {SEED})")
    print(f"sigma at its {CONFIDENCE * 100:.0f} % one-sided upper bound, chi-square on {rows.shape[0] - 1} "
          f"degrees of freedom: {factor:.4f} times the samples' sigma")
    for (figure, (field, _, relative)), sigma in zip(PARAMETERS.items(), sigmas):
        print(f"  sigma {field} = {sigma:.4g}{'' if relative else ' V'}")
    print("  correlation " + " ".join(field for field, _, _ in PARAMETERS.values()))
    for (field, _, _), line in zip(PARAMETERS.values(), correlation):
        print(f"    {field:16s} " + " ".join(f"{value:+.2f}" for value in line))

    refused = sum(code is None for code in dice["code"])
    trimmed = np.isfinite(dice["tc_ppm"])
    low, high = trim_headroom(dice["code15_v"], dice["code0_v"])
    print(f"headroom_code15_sigma = {low:.2f}")
    print(f"headroom_code0_sigma = {high:.2f}")
    low, high = trim_headroom(*transistors, bound=factor)
    print(f"transistor_headroom_code15_sigma = {low:.2f}")
    print(f"transistor_headroom_code0_sigma = {high:.2f}")
    print(f"refused_by_procedure = {refused}")
    print(f"tc_median_ppm = {np.median(dice['tc_ppm'][trimmed]):.2f}")
    print(f"tc_worst_ppm = {np.max(dice['tc_ppm'][trimmed]):.2f}")
    for limit in (TC_LIMIT_PPM, TC_GOAL_PPM):
        over = tail(dice["tc_ppm"], limit)
        print(f"tc_over_{limit:.0f}_ppm_dice = {over}")
        print(f"tc_over_{limit:.0f}_ppm_fraction = {over / DICE:.4g}")
    print(f"trimmed_error_mv_worst = {np.max(np.abs(dice['error_mv'][trimmed])):.3f}")
    print(f"untrimmed_code{UNTRIMMED_CODE}_mean_mv = {np.mean(dice['untrimmed_mv']):.3f}")
    print(f"untrimmed_code{UNTRIMMED_CODE}_sigma_mv = {np.std(dice['untrimmed_mv'], ddof=1):.3f}")
    print(f"tc over {TC_TEMPS[0]:.0f} to {TC_TEMPS[-1]:.0f} C, box method, at the picked code")
    print("picked code: dice")
    for code, count in sorted(Counter(code for code in dice["code"] if code is not None).items()):
        print(f"  {code:2d}: {count}")


def print_tc_table(rows):
    print(f"TC at the picked code, box method, {TC_TEMPS[0]:.0f} to {TC_TEMPS[-1]:.0f} C, "
          f"{TRIM_SUPPLY:.2f} V: trim bench (transistors) and model")
    print("corner  sample  code  model code  trim ppm/C  model ppm/C  model - trim")
    for corner, sample, code, model_code, trim_tc, model_tc in rows:
        print(f"{corner:6s}  {sample:6d}  {code:4d}  {model_code:10d}  {trim_tc:10.2f}  {model_tc:11.2f}  "
              f"{model_tc - trim_tc:+12.2f}")
    corner, sample, _, _, trim_tc, model_tc = worst_difference(rows)
    print(f"tc_model_minus_trim_worst_ppm = {model_tc - trim_tc:+.2f}")
    print(f"  at {corner} sample {sample}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "yield",
                        help="folder for the runs that are not given")
    parser.add_argument("--nominal", type=Path, help="run folder of the model bench on the nominal die at tt")
    parser.add_argument("--model", type=Path, help="run folder of the model bench over 30 samples")
    parser.add_argument("--trim", type=Path, help="run folder of the trim bench over 30 samples")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic core, not the extracted one")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    nominal = args.nominal or simulate("model", 0, args.out / "nominal", args.jobs, args.schematic)
    model_run = args.model or simulate("model", SAMPLES, args.out / "model", args.jobs, args.schematic)
    trim_run = args.trim or simulate("trim", SAMPLES, args.out / "trim", args.jobs, args.schematic)

    folders = sample_folders(model_run, "model")
    model = load(nominal_record(nominal))
    report(model, sample_deviations(folders), transistor_ends(folders), np.random.default_rng(SEED))
    print()
    print_tc_table(tc_rows(model_run, trim_run))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"yield: no figure: {error}")
        sys.exit(1)
