#!/usr/bin/env python3
"""Plot of the capture bench's run: VIN, VOUT and READY over the pulse (the demo's picture).

Usage: plot_capture.py CAPTURE.dat OUT.png
CAPTURE.dat is what the capture deck's wrdata wrote: time and value columns for v(vin), v(vout),
v(ready) and v(xdut.h), in that order.
"""
import sys

import numpy as np


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    data = np.loadtxt(argv[1])
    if data.ndim != 2 or data.shape[1] < 8 or len(data) < 10:
        print(f"plot_capture.py: {argv[1]}: expected 8 columns of a transient, got {data.shape}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = data[:, 0] * 1e6
    vin, vout, ready = data[:, 1], data[:, 3], data[:, 5]
    peak = int(np.argmax(vin))
    window = (t > t[peak] - 4) & (t < t[peak] + 9)
    fig, (top, zoom) = plt.subplots(2, 1, figsize=(7, 6), gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t[window], vin[window], label="VIN")
    top.plot(t[window], vout[window], label="VOUT")
    top.plot(t[window], ready[window] * 0.5 / max(ready.max(), 1e-9), label="READY (scaled)")
    top.set_ylabel("V")
    top.legend(loc="upper right")
    top.set_title("capture at tt: whole circuit, core from its extraction")
    near = (t > t[peak] - 0.5) & (t < t[peak] + 2)
    zoom.plot(t[near], (vout[near] - vin[peak]) * 1e3, label="VOUT - peak of VIN")
    zoom.plot(t[near], (vin[near] - vin[peak]) * 1e3, label="VIN - its peak")
    zoom.set_ylim(-5, 5)
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("mV")
    zoom.legend(loc="lower left")
    fig.tight_layout()
    fig.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
