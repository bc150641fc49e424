#!/usr/bin/env python3
"""Two recorded curves of the model: Nf against load across supply, and dynamic range
against window length. They gate nothing."""
import argparse
import concurrent.futures
import csv
import glob
import math
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from jewelo_model import load_params  # noqa: E402
from jewelo_model.run import rms_pa, run_loop  # noqa: E402

SUPPLIES = ("0.45", "0.5", "0.6")
LOADS_NA = tuple(range(-15, 16, 3))
NF_WINDOW = 2500
WINDOWS_MS = (10, 30, 100, 300, 1000, 3000)
# enough windows for the spread, fewer for the long ones to bound the run
NOISE_WINDOWS = {10: 300, 30: 300, 100: 300, 300: 100, 1000: 40, 3000: 30}
RANGE_NA = 30.0
PERIOD_MS = 0.04


def block_runs(folder):
    """The model's block runs at typical and each supply, through signoff sim."""
    def one(supply):
        out = os.path.join(folder, supply)
        command = ["signoff", "sim", "benches/recorded.toml", "model_blocks", "--corner", "typ",
                   "--at", f"vdd={supply}", "--out", out]
        with open(os.path.join(folder, f"{supply}.log"), "w") as log:
            code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        found = glob.glob(os.path.join(out, "spec", "model_blocks", "*", "params.json"))
        if code != 0 or len(found) != 1:
            raise SystemExit(f"sweep: the block runs at {supply} V failed, see {folder}/{supply}.log")
        return found[0]

    os.makedirs(folder, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SUPPLIES)) as pool:
        return dict(zip(SUPPLIES, pool.map(one, SUPPLIES)))


def nf_curve(params, seed):
    """Mean Nf of four 100 ms windows at each load."""
    rows = []
    for index, load in enumerate(LOADS_NA):
        sequencer = run_loop(params, load * 1e-9, 5, win_cycles=NF_WINDOW, seed=seed + index)
        nf = [window.nf / 16384.0 for window in sequencer.windows[1:5]]
        rows.append((load, float(np.mean(nf))))
    return rows


def range_curve(params, seed):
    """Spread of the zero-load estimate and the dynamic range at each window length."""
    rows = []
    for index, window_ms in enumerate(WINDOWS_MS):
        cycles = round(window_ms / PERIOD_MS)
        count = NOISE_WINDOWS[window_ms]
        sequencer = run_loop(params, 0.0, count + 1, win_cycles=cycles, seed=seed + index)
        # NF over the length, unrounded: IEST's whole pA would hide the long windows' spread
        estimates = [window.nf / 16384.0 * 20000.0 / window.length
                     for window in sequencer.windows[1:count + 1]]
        noise = rms_pa(estimates)
        # a window's count quantization is the floor of what 300 windows can show
        floor = 20000.0 / cycles / math.sqrt(12.0)
        rows.append((window_ms, noise, 20.0 * math.log10(RANGE_NA * 1000.0 / max(noise, floor))))
    return rows


def plot(nf_rows, range_rows, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    for supply, rows in nf_rows.items():
        loads, nf = zip(*rows)
        axis.plot(loads, nf, marker="o", markersize=3, label=f"VDDA {supply} V")
    axis.set_xlabel("load current (nA)")
    axis.set_ylabel("Nf in a 100 ms window")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "nf_against_load.png"))

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    windows, noise, ranges = zip(*range_rows)
    axis.loglog(windows, noise, marker="o", markersize=3)
    axis.set_xlabel("window (ms)")
    axis.set_ylabel("input-referred noise (pA rms)")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "noise_against_window.png"))

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    axis.semilogx(windows, ranges, marker="o", markersize=3)
    axis.set_xlabel("window (ms)")
    axis.set_ylabel("dynamic range (dB)")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "range_against_window.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "sweep"))
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--seed", type=int, default=11)
    args = parser.parse_args()

    files = block_runs(args.runs)
    params = {supply: load_params(path) for supply, path in files.items()}
    nf_rows = {supply: nf_curve(params[supply], args.seed) for supply in SUPPLIES}
    range_rows = range_curve(params["0.5"], args.seed)

    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "sweep.csv"), "w", newline="") as handle:
        handle.write("# written by model/sweep.py (make sweep) from the model on typical block runs\n")
        writer = csv.writer(handle)
        writer.writerow(["curve", "x", "y", "supply_v"])
        for supply, rows in nf_rows.items():
            for load, nf in rows:
                writer.writerow(["nf", load, f"{nf:.4f}", supply])
        for window_ms, noise, dynamic in range_rows:
            writer.writerow(["noise_pa", window_ms, f"{noise:.3f}", "0.5"])
            writer.writerow(["range_db", window_ms, f"{dynamic:.2f}", "0.5"])
    for supply, rows in nf_rows.items():
        slope = np.polyfit(*zip(*rows), 1)[0]
        print(f"VDDA {supply} V: {slope:.2f} counts/nA in 100 ms")
    for window_ms, noise, dynamic in range_rows:
        print(f"{window_ms} ms: {noise:.2f} pA rms, {dynamic:.1f} dB")
    plot(nf_rows, range_rows, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
