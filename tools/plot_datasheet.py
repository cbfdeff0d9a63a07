#!/usr/bin/env python3
"""The datasheet's curves, from a sign-off run and the model's sweeps.

Usage: plot_datasheet.py RUN MODEL OUT [NAME ...]
RUN is a `signoff run` folder (build/signoff/pdh), MODEL the model sweeps' work folder
(build/model, after `make model-linearity model-calibration`), OUT the folder for the PNGs.
NAMEs (droop_70c.png, ...) draw those curves alone; without them every curve is drawn.
"""
import csv
import functools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import inl  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BASELINE = 0.3
M5_FULL_UA = 9.2
# the droop bench's window (ta - tpk and tb - ta in benches/droop.sp)
WINDOW_AFTER_PEAK_US = 4.5
WINDOW_US = 10.0
MIN_HOLD_US = 5.0
PEAK_SEARCH_US = 10.0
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


def hold_windows(time_us, ready, vin, count=2):
    """The droop row's windows, as benches/droop.sp opens them: WINDOW_US from WINDOW_AFTER_PEAK_US
    after each peak. A hold is a rise of READY that stays high for MIN_HOLD_US or more, which leaves
    out READY's short spikes while the supplies ramp; its peak is VIN's highest point in the
    PEAK_SEARCH_US before that rise."""
    steps = np.diff((ready > ready.max() / 2).astype(int))
    rises = np.flatnonzero(steps == 1) + 1
    falls = np.flatnonzero(steps == -1) + 1
    windows = []
    for rise in rises:
        later_falls = falls[falls > rise]
        end = time_us[later_falls[0]] if len(later_falls) else time_us[-1]
        if end - time_us[rise] < MIN_HOLD_US:
            continue
        before = (time_us >= time_us[rise] - PEAK_SEARCH_US) & (time_us <= time_us[rise])
        peak = time_us[before][np.argmax(vin[before])]
        start = peak + WINDOW_AFTER_PEAK_US
        if start + WINDOW_US > end:
            raise PlotError(f"the window from {start:.2f} us runs past READY's fall at {end:.2f} us")
        windows.append((start, start + WINDOW_US))
    if len(windows) < count:
        raise PlotError(f"{count} holds expected, found {len(windows)}")
    return windows[:count]


def droop_at_70c(run, plt):
    fig, axis = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        path = run / "spec" / "droop" / f"{corner}_temp_70" / "droop.dat"
        if not path.exists():
            raise PlotError(f"{path}: missing")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] < 6:
            raise PlotError(f"{path}: time, VOUT, READY and VIN expected, found {data.shape[1]} columns")
        time, vout, ready, vin = data[:, 0] * 1e6, data[:, 1], data[:, 3], data[:, 5]
        for (start, end), style in zip(hold_windows(time, ready, vin), ["-", "--"]):
            window = (time >= start) & (time <= end)
            first = np.interp(start, time, vout)
            axis.plot(time[window] - start, (vout[window] - first) * 1e6, style,
                      color=COLOURS[corner], label=f"{corner}, held {first:.3f} V")
    axis.set_xlabel(f"time from {WINDOW_AFTER_PEAK_US:g} us after the peak (us)")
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
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, model, out = (Path(a) for a in argv[1:4])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = functools.cache(lambda: read_values(run))  # read once, and only for curves that use it
    makers = {
        "held_inl.png": lambda: held_against_input(run, model, plt),
        "pedestal_histogram.png": lambda: pedestal_histogram(values(), model, plt),
        "droop_70c.png": lambda: droop_at_70c(run, plt),
        "phase_margin.png": lambda: margin_against_current(values(), plt),
    }
    names = argv[4:] or list(makers)
    unknown = [name for name in names if name not in makers]
    if unknown:
        print(f"plot_datasheet.py: no curve named {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        figures = {name: makers[name]() for name in names}
    except (PlotError, ValueError, KeyError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, fig in figures.items():
        fig.savefig(out / name, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
