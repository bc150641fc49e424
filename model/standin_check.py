#!/usr/bin/env python3
"""The slow stand-in held to the slow transistor loop runs, over the periods each one reached."""
import argparse
import glob
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import loop_post  # noqa: E402
from jewelo_model import ParameterError, load_params, run  # noqa: E402
from jewelo_model.logic import CELL_LOCK_LIMIT  # noqa: E402

CORNER = "slow"
NEEDED = ("iload_na", "period_s", "fall_phase_s")
REACHED = ("p0", "n0", "t_ws", "t_we")
# cal_cap in the initial transient solution that ngspice prints, before the supplies ramp
CAP_NODE = re.compile(r"^\s*xpot\.xcore\.ccal\s+(\S+)\s*$", re.M)


class CheckError(Exception):
    pass


def read_run(text):
    """Figures of one loop run, stopped or not: the load, the clock, cal_cap at the start,
    and whichever of p0, n0, t_ws and t_we it reached."""
    values = {}
    for name in NEEDED + REACHED:
        words = set(re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M))
        if len(words) > 1:
            raise CheckError(f"{name} printed with different values")
        if not words:
            continue
        word = words.pop()
        try:
            values[name] = float(word)
        except ValueError:
            raise CheckError(f"garbled value for {name}: {word!r}")
        if not math.isfinite(values[name]):
            raise CheckError(f"{name} is not finite")
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise CheckError("missing " + ", ".join(missing))
    for name in ("p0", "n0"):
        if name in values and (values[name] < 0 or values[name] != int(values[name])):
            raise CheckError(f"{name} is not a count: {values[name]:g}")
    found = CAP_NODE.findall(text)
    if len(found) != 1:
        raise CheckError("no single cal_cap voltage in the initial transient solution")
    try:
        values["ccal_start_v"] = float(found[0])
    except ValueError:
        raise CheckError(f"garbled cal_cap voltage {found[0]!r}")
    return values


def mean_between(times, values, start, end):
    """Time average of a sampled waveform from start to end, straight lines between samples."""
    if not times[0] <= start < end <= times[-1]:
        raise CheckError(f"no waveform from {start:g} s to {end:g} s")
    points = [(start, loop_post.sample(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, loop_post.sample(times, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def last_fall(stop, period, fall_phase):
    """Number of the last CLK fall whose sample, SAMPLE_LEAD_S ahead of it, lies before stop."""
    return math.floor((stop + loop_post.SAMPLE_LEAD_S - fall_phase) / period)


def release_s(values):
    """loop.sp releases reset a quarter period before the fifth CLK rise."""
    return (run.RESET_PERIODS + 0.25) * values["period_s"] + values["fall_phase_s"]


def transistor_window(times, levels, values):
    """WE minus mean RE and the band of a transistor run over the part of its window it
    reached, the band sampled as loop_post samples it; None if the window never started."""
    if "t_ws" not in values:
        return None
    period, fall_phase = values["period_s"], values["fall_phase_s"]
    start = values["t_ws"]
    first = math.floor((start - fall_phase) / period) + 1
    if "t_we" in values:
        end = values["t_we"]
        last = math.floor((end - fall_phase) / period) + 1
    else:
        last = last_fall(times[-1], period, fall_phase)
        # with the end on the CLK rise before fall `last`, loop_post samples up to that fall
        end = fall_phase + (last - 0.5) * period
    if last <= first:
        return None
    band = loop_post.band(times, levels, start, end, period, fall_phase)
    return {"periods": last - first,
            "we_re_mv": 1000.0 * (run.WE_V - mean_between(times, levels, start, end)),
            "ripple_mv": band["ripple_mv"],
            "after_release": (start - release_s(values)) / period}


def model_window(params, values, stop, periods):
    """The model started as the loop testbench starts, with the cell at VREF, cal_cap where
    the run's initial solution put it and four periods of reset. It steps as many periods
    as the transistor run did, or, once that run reached its window, until its own window
    has covered as many periods."""
    period, fall_phase = values["period_s"], values["fall_phase_s"]
    falls = last_fall(stop, period, fall_phase)
    record = []
    extra = 0 if periods is None else CELL_LOCK_LIMIT + periods
    sequencer = run.run_for(params, values["iload_na"] * 1e-9, falls + extra, params.vref_v,
                            values["ccal_start_v"], record)
    calibration = sequencer.calibrations[0] if sequencer.calibrations else None
    start = sequencer.windows[0].start if sequencer.windows else sequencer.window_open_since
    if periods is None or start is None:
        return calibration, None
    finished = sequencer.windows and "t_we" in values
    end = sequencer.windows[0].end if finished else start + periods
    figures = run.window_re(record, start, end)
    figures["periods"] = end - start
    # clock edge k comes k periods and a quarter after release
    figures["after_release"] = start + 0.25
    return calibration, figures


def check_run(folder, params):
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            values = read_run(handle.read())
        with open(os.path.join(folder, loop_post.WAVE_FILE)) as handle:
            times, levels = loop_post.read_wave(handle.read())
    except loop_post.LogError as error:
        raise CheckError(f"{folder}: {error}")
    except CheckError as error:
        raise CheckError(f"{folder}: {error}")
    stop = times[-1]
    transistor = transistor_window(times, levels, values)
    calibration, model = model_window(params, values, stop, transistor and transistor["periods"])
    return {"load_na": values["iload_na"], "stop_ms": stop * 1e3, "finished": "t_we" in values,
            "p0": values.get("p0"), "n0": values.get("n0"), "transistor": transistor,
            "model_calibration": calibration, "model": model}


def cell(value, form):
    return "not reached" if value is None else format(value, form)


def load_text(load_na):
    return f"{load_na:+g} nA" if load_na else "0 nA"


def table(rows):
    lines = ["| load | transistor run | window periods (transistor, model) | p0 (transistor, model) "
             "| n0 (transistor, model) | WE − mean RE, mV (transistor, model) "
             "| RE band, mV (transistor, model) | window start after release, periods (transistor, model) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        transistor, model, calibration = row["transistor"], row["model"], row["model_calibration"]

        def both(key, form):
            return (f"{cell(transistor and transistor[key], form)}, "
                    f"{cell(model and model[key], form)}")
        ended = "finished" if row["finished"] else f"stopped at {row['stop_ms']:.2f} ms"
        lines.append(
            f"| {load_text(row['load_na'])} | {ended} | {both('periods', 'd')} "
            f"| {cell(row['p0'], '.0f')}, {cell(calibration and calibration.p0, 'd')} "
            f"| {cell(row['n0'], '.0f')}, {cell(calibration and calibration.n0, 'd')} "
            f"| {both('we_re_mv', '.2f')} | {both('ripple_mv', '.2f')} | {both('after_release', '.1f')} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a signoff run's spec folder, holding loop/ and model/")
    parser.add_argument("--params", help="model parameters, by default model/slow/params.json "
                                         "of the same run")
    args = parser.parse_args(argv)
    folders = sorted(glob.glob(os.path.join(args.spec, "loop", f"{CORNER}_iload_*")))
    if not folders:
        raise CheckError(f"no {CORNER} loop runs in {args.spec}/loop")
    params = load_params(args.params or os.path.join(args.spec, "model", CORNER, "params.json"))
    rows = sorted((check_run(folder, params) for folder in folders), key=lambda row: row["load_na"])
    print(table(rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CheckError, ParameterError, run.RunError, OSError) as error:
        print(f"standin_check: {error}", file=sys.stderr)
        sys.exit(1)
