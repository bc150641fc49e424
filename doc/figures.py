#!/usr/bin/env python3
"""Datasheet plots from recorded runs: calibration waveforms (make cal) and the estimate
against load (a signoff run of signoff/jewelo.toml)."""
import argparse
import glob
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

from jewelo_model import load_params  # noqa: E402
from jewelo_model.run import estimate_pct  # noqa: E402

CORNERS = ("typ", "fast", "slow")
MODEL_LOADS_NA = (-5, 0, 5, 10)
PERIOD_S = 40e-6
FALL_PHASE_S = 0.3137e-6


def plot_calibration(wave, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(wave)
    # wrdata repeats the time column before every vector
    time = data[:, 0]
    re, ccal, dn, dp, cal = (data[:, 2 * k + 1] for k in range(5))
    # one sample a period, just before the CLK fall where the pulses change
    samples = np.arange(FALL_PHASE_S - 0.5e-6 + PERIOD_S, time[-1], PERIOD_S)
    at = lambda values: np.interp(samples, time, values)
    down = at(dn) > 0.5 * dn.max()
    connected = at(cal) < 0.5 * cal.max()

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.0, 5.0), dpi=110, sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    top.plot(samples * 1e3, at(ccal) * 1e3, ".", ms=1.5)
    top.set_ylabel("cal_cap (mV)")
    top.grid(True, alpha=0.3)
    middle.plot(samples * 1e3, at(re) * 1e3, ".", ms=1.5, color="C1")
    middle.set_ylabel("RE (mV)")
    middle.grid(True, alpha=0.3)
    bottom.plot(samples * 1e3, np.where(down, 1, 0), drawstyle="steps-post", lw=0.3, label="dn")
    bottom.plot(samples * 1e3, np.where(connected, 1.2, -0.2), lw=0.8, label="cell connected")
    bottom.set_yticks([])
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "calibration.png"))


def plot_estimate(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # each loop run's post script printed its estimate error; a run that stopped has none
    transistors = {corner: [] for corner in CORNERS}
    for post in glob.glob(os.path.join(run, "spec", "loop", "*_iload_*", "post.log")):
        name = os.path.basename(os.path.dirname(post))
        corner, load = name.split("_iload_")
        if "sample" in load:
            continue
        with open(post) as handle:
            errors = [line.split("=")[1] for line in handle if line.startswith("err_pct =")]
        if corner in transistors and errors:
            transistors[corner].append((0.0 if load == "0" else float(load.rstrip("n")), float(errors[0])))

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        points = sorted(transistors.get(corner, []))
        if points:
            axis.plot(*zip(*points), marker="o", ls="", color=colour, label=f"{corner}, extracted core")
        found = glob.glob(os.path.join(run, "spec", "model", corner, "params.json"))
        if found:
            params = load_params(found[0])
            model = [(load, estimate_pct(params, load * 1e-9)) for load in MODEL_LOADS_NA]
            axis.plot(*zip(*model), ls="--", color=colour, label=f"{corner}, model")
    axis.axhspan(-5, 5, color="0.9", zorder=0)
    axis.set_xlabel("load (nA)")
    axis.set_ylabel("estimate error (% of span)")
    axis.set_ylim(-6, 6)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "estimate_against_load.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cal", default=os.path.join(ROOT, "build", "cal", "spec", "calibration",
                                                      "typ", "calibration_wave.txt"))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "jewelo"))
    parser.add_argument("--out", default=os.path.join(HERE, "plots"))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    plot_calibration(args.cal, args.out)
    plot_estimate(args.run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
