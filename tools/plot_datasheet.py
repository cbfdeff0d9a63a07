#!/usr/bin/env python3
"""The datasheet's curves, from a sign-off run and the model's sweeps.

Usage: plot_datasheet.py RUN MODEL OUT
RUN is a `signoff run` folder (build/signoff/pdh), MODEL the model sweeps' work folder
(build/model, after `make model-linearity model-calibration`), OUT the folder for the PNGs.
"""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import inl  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BASELINE = 0.3
M5_FULL_UA = 9.2
LOOP_ROWS = [("phase_margin", 1.0), ("phase_margin_10pct", 0.1), ("phase_margin_3pct", 0.03),
             ("phase_margin_1pct", 0.01)]


class PlotError(Exception):
    pass


# INPUTS
def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise PlotError(f"{path}: missing")
    values = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split()[0]
            values.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
    return values


def read_csv_column(path, column):
    if not path.exists():
        raise PlotError(f"{path}: missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: empty")
    return [[float(row[name]) for name in column] for row in rows]


def transistor_pairs(run, corner):
    path = run / "spec" / "linearity" / corner / "run.log"
    if not path.exists():
        raise PlotError(f"{path}: missing")
    return sorted(inl.read_pairs(path.read_text()))


def endpoint_residual_mv(pairs):
    (x0, y0), (x1, y1) = pairs[0], pairs[-1]
    slope = (y1 - y0) / (x1 - x0)
    return [(held - (y0 + slope * (peak - x0))) * 1e3 for peak, held in pairs]


# PLOTS
def held_against_input(run, model, plt):
    fig, (error, residual) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner in CORNERS:
        points = read_csv_column(model / f"linearity_{corner}" / "held.csv", ["peak_v", "held_v"])
        amplitude = [(peak - BASELINE) * 1e3 for peak, _ in points]
        error.plot(amplitude, [(held - peak) * 1e3 for peak, held in points], color=COLOURS[corner],
                   label=f"model, {corner}")
        residual.plot(amplitude, endpoint_residual_mv(points), color=COLOURS[corner])
        pairs = transistor_pairs(run, corner)
        amplitude = [(peak - BASELINE) * 1e3 for peak, _ in pairs]
        error.plot(amplitude, [(held - peak) * 1e3 for peak, held in pairs], "o", color=COLOURS[corner],
                   label=f"transistors, {corner}")
        residual.plot(amplitude, endpoint_residual_mv(pairs), "o", color=COLOURS[corner])
    error.set_xscale("log")
    error.set_ylabel("held - peak (mV)")
    error.legend(fontsize=7, ncol=2)
    residual.set_ylabel("INL, endpoint fit (mV)")
    residual.set_xlabel("pulse amplitude above VBL (mV)")
    fig.tight_layout()
    return fig


def pedestal_histogram(values, model, plt):
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        dice = [row[0] for row in read_csv_column(model / f"dice_{corner}" / "pedestals.csv", ["pedestal_mv"])]
        samples = values.get("pedestal", {}).get(corner)
        if not samples:
            raise PlotError(f"no pedestal samples at {corner} in the run")
        bins = np.linspace(-0.5, 0.5, 41)
        axis.hist(dice, bins=bins, density=True, color=COLOURS[corner], alpha=0.5,
                  label=f"model, {len(dice)} dice")
        axis.hist(samples, bins=bins, density=True, histtype="step", color="black",
                  label=f"transistors, {len(samples)}")
        axis.set_title(corner)
        axis.set_xlabel("pedestal (mV)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("density (1/mV)")
    fig.tight_layout()
    return fig


def droop_at_70c(run, plt):
    fig, axis = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        path = run / "spec" / "droop" / f"{corner}_temp_70" / "droop.dat"
        if not path.exists():
            raise PlotError(f"{path}: missing")
        data = np.loadtxt(path)
        time, vout, ready = data[:, 0] * 1e6, data[:, 1], data[:, 3]
        high = ready > ready.max() / 2
        edges = np.flatnonzero(np.diff(high.astype(int)) == 1) + 1
        if len(edges) < 2:
            raise PlotError(f"{path}: two READY windows expected, found {len(edges)}")
        for start, style in zip(edges[:2], ["-", "--"]):
            begin = start + np.searchsorted(time[start:], time[start] + 1.0)
            window = (time >= time[begin]) & (time <= time[begin] + 9.0)
            axis.plot(time[window] - time[begin], (vout[window] - vout[begin]) * 1e6, style,
                      color=COLOURS[corner], label=f"{corner}, held {vout[begin]:.3f} V")
    axis.set_xlabel("time from 1 us after READY (us)")
    axis.set_ylabel("VOUT change (uV)")
    axis.legend(fontsize=7)
    fig.tight_layout()
    return fig


def margin_against_current(values, plt):
    fig, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        current, margin = [], []
        for row, share in LOOP_ROWS:
            figure = values.get(row, {}).get(corner)
            if not figure:
                raise PlotError(f"no {row} at {corner} in the run")
            current.append(M5_FULL_UA * share)
            margin.append(figure[0])
        axis.plot(current, margin, "o-", color=COLOURS[corner], label=corner)
    axis.axhline(45, color="grey", linestyle=":")
    axis.set_xscale("log")
    axis.set_xlabel("M5's charging current (uA)")
    axis.set_ylabel("loop phase margin (deg)")
    axis.legend(fontsize=7)
    fig.tight_layout()
    return fig


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, model, out = (Path(a) for a in argv[1:])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        values = read_values(run)
        figures = {
            "held_inl.png": held_against_input(run, model, plt),
            "pedestal_histogram.png": pedestal_histogram(values, model, plt),
            "droop_70c.png": droop_at_70c(run, plt),
            "phase_margin.png": margin_against_current(values, plt),
        }
    except (PlotError, ValueError, KeyError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, fig in figures.items():
        fig.savefig(out / name, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
