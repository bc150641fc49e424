#!/usr/bin/env python3
"""Estimate error and WE - RE of each mismatch die at each load, with the stop rate."""
import argparse
import math
import os
import re
import statistics
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import loop_post  # noqa: E402

LIMITS_FILE = os.path.join(ROOT, "signoff/jewelo.limits.toml")
FOLDER = re.compile(r"^typ_iload_(?P<load>.+)_sample_(?P<sample>\d+)$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
STOP = re.compile(r"Timestep too small; time = ([^,\s]+)", re.I)
TRANSIENT = re.compile(r"^Initial Transient Solution\s*$", re.M)
ENDED = re.compile(r"^\s*sim_periods\s*=", re.M)
ERROR = re.compile(r"^\s*(Error\b|error:)", re.M)
EXTRACTED = re.compile(r"^\* core, extracted by ", re.M)


class TableError(Exception):
    pass


def load_na(word):
    """A SPICE number as it stands in --at or a run folder's name, in nA."""
    match = NUMBER.match(word.strip())
    if not match:
        raise TableError(f"{word!r} is not a load")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0) * 1e9


def load_text(load):
    return f"{load:+g} nA" if load else "0 nA"


def printed(text, name):
    """The one value printed as 'name = value', or None when it is not printed."""
    words = set(re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M))
    if not words:
        return None
    if len(words) > 1:
        raise TableError(f"{name} printed with different values")
    word = words.pop()
    try:
        value = float(word)
    except ValueError:
        raise TableError(f"garbled value for {name}: {word!r}")
    if not math.isfinite(value):
        raise TableError(f"{name} is not finite")
    return value


def read_run(text):
    """One run's log: finished with its figures, stopped with its time, or cut off."""
    if not TRANSIENT.search(text):
        raise TableError("the log has no transient")
    calibration = {name: printed(text, name) for name in ("p0", "n0", "kf")}

    # a stopped run prints figures of the part it ran, and those are left out
    stops = STOP.findall(text)
    if stops:
        try:
            stop_s = float(stops[0])
        except ValueError:
            raise TableError(f"garbled stop time {stops[0]!r}")
        if not math.isfinite(stop_s) or stop_s <= 0:
            raise TableError(f"stop time {stops[0]!r}")
        period_s = printed(text, "period_s")
        return {"state": "stopped", "stop_s": stop_s,
                "stop_period": stop_s / period_s if period_s else None, **calibration}

    # killed by signoff's time-out, with no line after the transient
    if not ENDED.search(text):
        return {"state": "cut off", **calibration}

    if ERROR.search(text):
        raise TableError("ngspice printed an error: " + ERROR.search(text).group(0).strip())
    try:
        values = loop_post.read_figures(text)
        figures = loop_post.errors(values)
    except loop_post.LogError as error:
        raise TableError(str(error))
    we_re_mv = printed(text, "we_re_mv")
    if we_re_mv is None:
        raise TableError("missing: we_re_mv")
    return {"state": "finished", "load_na": values["iload_na"], "err_pct": figures["err_pct"],
            "we_re_mv": we_re_mv, "p0": values["p0"], "n0": values["n0"], "kf": values["kf"],
            "core_s_per_period": figures["core_s_per_period"], "sim_periods": values["sim_periods"],
            "analysis_s": values["analysis_s"]}


def read_folder(folder):
    """The run of one die at one load, as signoff's spec folder holds it."""
    match = FOLDER.match(os.path.basename(folder))
    if not match:
        raise TableError(f"{folder} is not a typical mismatch run")
    with open(os.path.join(folder, "cells.spice")) as handle:
        if not EXTRACTED.search(handle.read()):
            raise TableError(f"{folder}: the core in cells.spice is not the extracted one")
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    try:
        run = read_run(text)
    except TableError as error:
        raise TableError(f"{folder}: {error}")
    load = load_na(match.group("load"))
    if run["state"] == "finished" and abs(run["load_na"] - load) > 1e-6:
        raise TableError(f"{folder}: the log says {run['load_na']:g} nA")
    run.update(load_na=load, sample=int(match.group("sample")))
    return run


def read_runs(spec, loads, samples):
    """Every run that was asked for, and no other."""
    try:
        names = sorted(os.listdir(spec))
    except OSError as error:
        raise TableError(f"no runs: {error}")
    runs = [read_folder(os.path.join(spec, name)) for name in names]
    found = sorted((run["load_na"], run["sample"]) for run in runs)
    wanted = sorted((load, sample) for load in loads for sample in range(1, samples + 1))
    if len(found) != len(wanted) or any(abs(a[0] - b[0]) > 1e-6 or a[1] != b[1] for a, b in zip(found, wanted)):
        asked = ", ".join(load_text(load) for load in loads)
        raise TableError(f"{spec} holds {len(found)} runs, not the {len(wanted)} of samples 1 to {samples} at {asked}")
    return sorted(runs, key=lambda run: (run["load_na"], run["sample"]))


def limits(path, name):
    """(min, max) of a locked row."""
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise TableError(f"{path} has no single row {name} with min and max")
    return float(rows[0]["min"]), float(rows[0]["max"])


def margin(value, bounds):
    return min(value - bounds[0], bounds[1] - value)


def finished(runs):
    return [run for run in runs if run["state"] == "finished"]


def worst(runs, name, bounds):
    """The finished run whose figure lies closest to or furthest outside its limits."""
    done = finished(runs)
    if not done:
        return None
    return min(done, key=lambda run: margin(run[name], bounds))


def misses(runs, name, bounds):
    return [run for run in finished(runs) if margin(run[name], bounds) < 0]


def stop_rate(runs):
    """{load or 'all': (finished, started)}."""
    rates = {}
    for run in runs:
        for key in (run["load_na"], "all"):
            done, started = rates.get(key, (0, 0))
            rates[key] = (done + (run["state"] == "finished"), started + 1)
    return rates


def state_text(run):
    if run["state"] == "finished":
        return "finished"
    if run["state"] == "cut off":
        return "cut off by the time-out"
    return f"stopped at {run['stop_s'] * 1e3:.3f} ms"


def cell(value, form):
    return "" if value is None else format(value, form)


def quantity(value, unit, form=".2f"):
    return f"{value:{form}}" + ("" if unit.startswith("%") else " ") + unit


def where(run):
    return f"sample {run['sample']} at {load_text(run['load_na'])}"


def report(runs, error_limits, hold_limits):
    lines = ["| Load | Sample | Run | Periods | Estimate error, % of span | WE − mean RE, mV | p0 | n0 | KF "
             "| core-s per period |", "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        periods = run.get("sim_periods", run.get("stop_period"))
        lines.append(f"| {load_text(run['load_na'])} | {run['sample']} | {state_text(run)} | {cell(periods, '.1f')} "
                     f"| {cell(run.get('err_pct'), '+.2f')} | {cell(run.get('we_re_mv'), '.2f')} "
                     f"| {cell(run['p0'], '.0f')} | {cell(run['n0'], '.0f')} | {cell(run['kf'], '.6f')} "
                     f"| {cell(run.get('core_s_per_period'), '.3f')} |")
    lines.append("")

    rates = stop_rate(runs)
    for key in sorted(key for key in rates if key != "all") + ["all"]:
        done, started = rates[key]
        name = "all loads" if key == "all" else load_text(key)
        lines.append(f"Finished at {name}: {done} of {started} ({100.0 * done / started:.0f}%)")

    error_worst, hold_worst = worst(runs, "err_pct", error_limits), worst(runs, "we_re_mv", hold_limits)
    if error_worst is None:
        lines.append("No run finished, so there is no worst figure")
    else:
        lines.append(f"Worst finished estimate error: {quantity(error_worst['err_pct'], '% of span', '+.2f')}, "
                     f"{where(error_worst)}")
        lines.append(f"Worst finished WE − mean RE: {hold_worst['we_re_mv']:.2f} mV, {where(hold_worst)}")
    for name, bounds, row, unit in (("err_pct", error_limits, "estimate", "% of span"),
                                    ("we_re_mv", hold_limits, "re_hold", "mV")):
        missed = misses(runs, name, bounds)
        text = ", ".join(f"{where(run)} ({quantity(run[name], unit)})" for run in missed) or "none"
        lines.append(f"Finished dies that miss the {row} row ({bounds[0]:g} to {quantity(bounds[1], unit, 'g')}): {text}")

    done = finished(runs)
    if done:
        median = statistics.median(run["core_s_per_period"] for run in done)
        total = sum(run["analysis_s"] for run in done)
        lines.append(f"Finished runs: median {median:.3f} core-s per period, {total:.0f} core-s of analysis in all")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="signoff's folder of the loop_mismatch runs")
    parser.add_argument("--loads", required=True, help="the loads that were run, as given to --at iload=")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--limits", default=LIMITS_FILE)
    args = parser.parse_args(argv)
    try:
        loads = [load_na(word) for word in args.loads.split(",")]
        runs = read_runs(args.spec, loads, args.samples)
        text = report(runs, limits(args.limits, "estimate"), limits(args.limits, "re_hold"))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"mismatch_table: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
