#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run: plot_datasheet.py RUN OUT [PLOT ...]"""

import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from corbit.measure import MeasureError, column, read_wrdata  # noqa: E402
from corbit.procedure import TARGET_V  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SAMPLES = 30
UNTRIMMED_CODE = 8


def sample_folders(run, bench, where):
    folders = [run / "spec" / bench / f"{where}_sample_{sample}" for sample in range(1, SAMPLES + 1)]
    missing = [folder.name for folder in folders if not folder.is_dir()]
    if missing:
        raise MeasureError(f"{run}: {bench} has no run folder for {', '.join(missing)}")
    return folders


def picked_code(folder):
    found = re.findall(r"^code = (\d+)$", (folder / "command.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{folder}: the trim bench printed {len(found)} codes")
    return int(found[0])


# Run and view for the titles
def run_name(run):
    # a whole run leaves report.json; a single bench's run (signoff sim) leaves none
    if (run / "report.json").is_file():
        try:
            name = "signoff run " + json.loads((run / "report.json").read_text())["name"]
        except (ValueError, KeyError) as error:
            raise MeasureError(f"{run}: no configuration name in report.json ({error})")
    else:
        benches = sorted(folder.name for folder in (run / "spec").glob("*") if folder.is_dir())
        if not benches:
            raise MeasureError(f"{run}: neither report.json nor a bench folder, so not a run")
        name = "signoff sim corbit " + " ".join(benches)
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if commit.returncode != 0 or not commit.stdout.strip():
        raise MeasureError(f"{run}: not inside a git checkout, so the run has no commit to name")
    netlists = run / "netlists"
    if (netlists / "corbit_core.spice").is_file():
        view = "core extracted"
    elif (netlists / "corbit_core.schematic.spice").is_file():
        view = "schematic"
    else:
        raise MeasureError(f"{netlists}: no netlist of corbit_core, so the view is unknown")
    return f"{name} at {commit.stdout.strip()}, {view}"


def figure(width=5.0, height=3.2):
    plot, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, alpha=0.3)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    plt.close(plot)
    print(f"wrote {path}")


# Trimmed VREF against temperature, every sample at tt, 1.80 V
def trimmed_vref(run, out, name):
    plot, axes = figure()
    for folder in sample_folders(run, "trim", "tt_temp_27_vdd_1.8"):
        table = read_wrdata(folder / "tc_1.txt")
        axes.plot(column(table, "temp-sweep"), column(table, "v(vref)") * 1e3, lw=0.8)
    axes.axhline(TARGET_V * 1e3, color="k", lw=0.6, ls="--")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Trimmed VREF (mV)")
    axes.set_title(f"Trimmed VREF, 30 samples, tt, 1.80 V\n{name}", fontsize=9)
    save(plot, out / "trimmed_vref_temperature.png")


# Untrimmed VREF at code 8, and the codes picked, at every corner
def untrimmed(run, out, name):
    plot, (spread, codes) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=110)
    bins = np.arange(-20, 21, 2)
    for offset, corner in zip((-0.25, 0, 0.25), CORNERS):
        folders = sample_folders(run, "trim", f"{corner}_temp_27_vdd_1.8")
        errors = []
        for folder in folders:
            search = read_wrdata(folder / "search.txt")
            errors.append((column(search, "reading")[UNTRIMMED_CODE] - TARGET_V) * 1e3)
        picked = [picked_code(folder) for folder in folders]
        spread.hist(errors, bins=bins, histtype="step", lw=1.2, label=corner)
        counts = np.bincount(picked, minlength=16)
        codes.bar(np.arange(16) + offset, counts, width=0.25, label=corner)
    plot.suptitle(f"Untrimmed VREF and picked codes, 30 samples a corner, 27 C, 1.80 V\n{name}",
                  fontsize=9)
    spread.set_xlabel(f"VREF - 1.200 V at code {UNTRIMMED_CODE} (mV)")
    spread.set_ylabel("Samples")
    codes.set_xlabel("Picked code")
    codes.set_ylabel("Samples")
    codes.set_xticks(range(16))
    for axes in (spread, codes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    save(plot, out / "untrimmed_vref.png")


# Start-up on a 10 us ramp to 1.62 V, power-down and restart, sample 1 at each corner
def startup(run, out, name):
    plot, (vref, supply) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=110, sharex=True)
    for corner in CORNERS:
        table = read_wrdata(sample_folders(run, "startup", f"{corner}_vdd_1.62")[0] / "startup.txt")
        time = column(table, "time") * 1e6
        vref.plot(time, column(table, "v(vref)"), lw=0.9, label=corner)
        supply.plot(time, -column(table, "i(vdd)") * 1e6, lw=0.9, label=corner)
    vref.set_title(f"Start-up, power-down and restart, sample 1 of each corner, 1.62 V\n{name}",
                   fontsize=9)
    vref.set_ylabel("VREF (V)")
    supply.set_ylabel("Supply current (uA)")
    supply.set_ylim(-5, 60)
    supply.set_xlabel("Time (us)")
    for axes in (vref, supply):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8, loc="upper right")
    save(plot, out / "startup.png")


# Output noise density, tt
def noise(run, out, name):
    table = read_wrdata(run / "spec" / "noise" / "tt" / "noise_density.txt")
    plot, axes = figure()
    axes.loglog(column(table, "frequency").real, np.abs(column(table, "onoise_spectrum")) * 1e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VREF noise (nV/rtHz)")
    axes.set_title(f"Output noise density of VREF, tt (.noise estimate)\n{name}", fontsize=9)
    save(plot, out / "noise_density.png")


# VREFBUF under the ADC's sampling load, the last two samples and the recovery after them
def sampling(run, out, name):
    plot, axes = figure(6.0, 3.4)
    for corner in CORNERS:
        table = read_wrdata(run / "spec" / "buffer_sampling" / corner / "buffer_sampling.txt")
        time = column(table, "time")
        vrefbuf = column(table, "v(vrefbuf)")
        unloaded = vrefbuf[(time >= 4e-6) & (time <= 5e-6)].mean()
        shown = (time >= 22.8e-6) & (time <= 26e-6)
        axes.plot(time[shown] * 1e6, (vrefbuf[shown] - unloaded) * 1e3, lw=0.9, label=corner)
    axes.axhspan(-0.3, 0.3, color="0.85", label="0.3 mV")
    axes.set_ylim(-2, 1)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("VREFBUF - unloaded (mV)")
    axes.set_title("VREFBUF under the sampling load (2 pF through 1 kohm, 100 ns every 1 us, "
                   f"10 pF on the pin)\n{name}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(plot, out / "buffer_sampling.png")


PLOTS = {"trimmed_vref": trimmed_vref, "untrimmed": untrimmed, "startup": startup,
         "noise": noise, "sampling": sampling}


# Figures for the datasheet's tables, by row and corner
def summary(run):
    values = {}
    lines = (run / "spec" / "values.csv").read_text().splitlines()
    for line in lines[1:]:
        row, where, value, *_ = line.split(",")
        values.setdefault((row, where.split()[0]), []).append(float(value))
    for (row, corner), found in sorted(values.items()):
        print(f"{row:22s} {corner:5s} n={len(found):3d} least={min(found):10.4g} "
              f"median={np.median(found):10.4g} greatest={max(found):10.4g}")
    for corner in CORNERS:
        folders = sample_folders(run, "trim", f"{corner}_temp_27_vdd_1.8")
        errors = np.array([(column(read_wrdata(folder / "search.txt"), "reading")[UNTRIMMED_CODE]
                            - TARGET_V) * 1e3 for folder in folders])
        codes = np.bincount([picked_code(folder) for folder in folders], minlength=16)
        print(f"untrimmed {corner:5s} code {UNTRIMMED_CODE}: mean={errors.mean():.2f} mV "
              f"sigma={errors.std(ddof=1):.2f} mV least={errors.min():.2f} greatest={errors.max():.2f}; "
              "codes " + " ".join(f"{code}:{count}" for code, count in enumerate(codes) if count))


def main(argv):
    if len(argv) < 3 or any(plot not in PLOTS for plot in argv[3:]):
        sys.exit("usage: plot_datasheet.py RUN OUT [" + " | ".join(PLOTS) + " ...]")
    run, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        name = run_name(run)
        for plot in argv[3:] or PLOTS:
            PLOTS[plot](run, out, name)
        if not argv[3:]:
            summary(run)
    except MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv)
