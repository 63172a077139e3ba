#!/usr/bin/env python3
"""Trimmed yield and TC spread of Corbit from the model, over 10,000 dice drawn from the block sigmas."""

import argparse
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from corbit.measure import MeasureError  # noqa: E402
from corbit.procedure import TARGET_V, TrimError, pick_code  # noqa: E402
from model.corbit_model import TC_TEMPS, Deviation, load  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DICE = 10_000
SEED = 1
ERROR_LIMIT_MV = 10.0
TC_LIMIT_PPM = 150.0
UNTRIMMED_CODE = 8
RUN = "tt_temp_27_vdd_1.8"

# printed figure of the model bench, and how a die departs from the nominal one with it
PARAMETERS = {
    "vbe2_5ua_mv": ("vbe2_v", 1e-3, False),
    "delta_vbe_5ua_mv": ("delta_vbe_v", 1e-3, False),
    "r2_over_r1": ("r2_relative", 1.0, True),
    "ladder_unit_ratio": ("unit_relative", 1.0, True),
    "mirror_ratio": ("mirror_relative", 1.0, True),
    "vos_mv": ("vos_v", 1e-3, False),
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(path):
    """The name = number lines of one run's log."""
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} = {match[2]} is not a number") from None
    return figures


def block_sigmas(folders):
    """Sigma of each parameter over the samples, in the units of the deviation."""
    samples = [printed(folder / "command.log") for folder in folders]
    sigmas = {}
    for figure, (field, scale, relative) in PARAMETERS.items():
        missing = [str(folder) for folder, values in zip(folders, samples) if figure not in values]
        if missing:
            raise MeasureError(f"{figure} was not printed in {missing[0]}")
        values = np.array([values[figure] for values in samples]) * scale
        sigma = float(np.std(values, ddof=1))
        sigmas[field] = sigma / abs(float(np.mean(values))) if relative else sigma
    return sigmas


def simulate(out, jobs):
    command = ["signoff", "sim", "signoff/corbit.toml", "model", "--corner", "tt", "--samples", "30",
               "-j", str(jobs), "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode != 0:
        raise MeasureError(f"signoff sim stopped with code {done.returncode}")
    runs = out / "spec" / "model"
    folders = sorted(runs.glob(f"{RUN}_sample_*"))
    if len(folders) != 30:
        raise MeasureError(f"{len(folders)} sample runs in {runs}, not 30")
    return runs / RUN, folders


def judge(model, sigmas, rng):
    codes, errors, untrimmed, tcs = [], [], [], []
    for _ in range(DICE):
        model.deviation = Deviation(**{field: sigma * rng.standard_normal() for field, sigma in sigmas.items()})
        readings = model.readings()
        untrimmed.append((readings[UNTRIMMED_CODE][1] - TARGET_V) * 1e3)
        try:
            code = pick_code(readings)
        except TrimError:
            codes.append(None)
            errors.append(np.inf)
            tcs.append(np.inf)
            continue
        codes.append(code)
        errors.append((readings[code][1] - TARGET_V) * 1e3)
        tcs.append(model.tc_ppm(code))
    return codes, np.array(errors), np.array(untrimmed), np.array(tcs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "yield")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    nominal, samples = simulate(args.out, args.jobs)
    sigmas = block_sigmas(samples)
    model = load(nominal / "model.json")
    codes, errors, untrimmed, tcs = judge(model, sigmas, np.random.default_rng(SEED))

    good = (np.abs(errors) <= ERROR_LIMIT_MV) & (tcs <= TC_LIMIT_PPM)
    print(f"model, tt, {DICE} dice drawn from the sigmas of 30 block-run samples (seed {SEED})")
    for field, sigma in sigmas.items():
        unit = "" if field.endswith("relative") else " V"
        print(f"  sigma {field} = {sigma:.4g}{unit}")
    print(f"yield_pct = {100 * np.mean(good):.2f}")
    print(f"refused_by_procedure = {sum(code is None for code in codes)}")
    print(f"trimmed_error_fails = {int(np.sum(np.abs(errors) > ERROR_LIMIT_MV))}")
    print(f"tc_fails = {int(np.sum(tcs > TC_LIMIT_PPM))}")
    picked = [code for code in codes if code is not None]
    print(f"trimmed_error_mv_worst = {np.max(np.abs(errors[np.isfinite(errors)])):.3f}")
    print(f"untrimmed_code{UNTRIMMED_CODE}_mean_mv = {np.mean(untrimmed):.3f}")
    print(f"untrimmed_code{UNTRIMMED_CODE}_sigma_mv = {np.std(untrimmed, ddof=1):.3f}")
    print(f"untrimmed_code{UNTRIMMED_CODE}_min_mv = {np.min(untrimmed):.3f}")
    print(f"untrimmed_code{UNTRIMMED_CODE}_max_mv = {np.max(untrimmed):.3f}")
    print(f"tc_median_ppm = {np.median(tcs[np.isfinite(tcs)]):.2f}")
    print(f"tc_worst_ppm = {np.max(tcs[np.isfinite(tcs)]):.2f}")
    print(f"tc over {TC_TEMPS[0]:.0f} to {TC_TEMPS[-1]:.0f} C, box method")
    print("picked code: dice")
    for code, count in sorted(Counter(picked).items()):
        print(f"  {code:2d}: {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"yield: no figure: {error}")
        sys.exit(1)
