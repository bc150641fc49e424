"""Block runs for the model: decks put together with the corner's header and netlist, and
the parameters read from their logs."""
import math
import os
import re
import subprocess

import numpy as np

from .params import Params

FIGURE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
ERRORS = re.compile(r"^\s*(error|.*\berror:|.*timestep too small|.*singular matrix)", re.I)
PERIOD_S = 40e-6
CELL_F = 4e-9


class BlockError(Exception):
    pass


def assemble(deck_path, header, netlist, options, params, cells, root):
    """A deck for the corner: the header and the block netlist first, the deck's own model
    libraries and block files dropped, project includes inlined, and the corner's
    parameters again at the end, since ngspice keeps the last .param of a name."""
    lines = [f"* {os.path.basename(deck_path)} at the model bench's corner",
             f".include {header}", f".include {netlist}", f".options {options}"]
    lines += _body(deck_path, cells, root, title=True)
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _body(path, cells, root, title=False):
    folder = os.path.dirname(os.path.abspath(path))
    body = []
    with open(path) as deck:
        text = deck.read().replace("$ROOT", root)
    for number, line in enumerate(text.splitlines()):
        if title and number == 0:
            continue
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".end":
            continue
        match = INCLUDE.match(line)
        if match:
            target = os.path.expandvars(match.group(1))
            if not os.path.isabs(target):
                target = os.path.normpath(os.path.join(folder, target))
            name = os.path.splitext(os.path.basename(target))[0]
            if os.path.dirname(target) == os.path.join(root, "cells") and name in cells:
                continue
            if target.startswith(root + os.sep):
                body += _body(target, cells, root)
                continue
            line = f".include {target}"
        body.append(line)
    return body


def run_deck(folder, text, timeout_s=3600):
    """Runs one deck in its own folder and returns its log; a failed run raises."""
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    check_log(text, result.returncode, folder)
    return text


def check_log(text, returncode, where):
    if returncode != 0:
        raise BlockError(f"{where}: ngspice exited with {returncode}")
    for line in text.splitlines():
        if ERRORS.match(line):
            raise BlockError(f"{where}: {line.strip()}")


def figures(text):
    """Every 'name = number' line of a log; a name printed twice must agree."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            continue
        if name in values and values[name] != value:
            raise BlockError(f"{name} printed twice with different values")
        values[name] = value
    return values


def need(values, names, block):
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{block}: missing {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BlockError(f"{block}: not finite: {', '.join(bad)}")
    return [values[name] for name in names]


def read_spectrum(text):
    """Frequency and output noise density columns of wrdata's file."""
    freq, density = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            f, d = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BlockError(f"garbled noise spectrum line {number}: {line!r}")
        if not (math.isfinite(f) and math.isfinite(d)) or f <= 0 or d < 0:
            raise BlockError(f"noise spectrum line {number} is out of range")
        if freq and f <= freq[-1]:
            raise BlockError(f"noise spectrum frequency does not rise at line {number}")
        freq.append(f)
        density.append(d)
    if len(freq) < 10:
        raise BlockError("the noise spectrum has fewer than ten points")
    return np.array(freq), np.array(density)


def unit_charges(sources, prefix):
    """First pulse of a run and the pulses after it, from the isolated pulse and the mean
    of a run of four."""
    first, run4 = need(sources, [f"q_{prefix}_pc", f"q_{prefix}_run4_pc"], "sources")
    if first <= 0 or run4 <= 0:
        raise BlockError(f"sources: {prefix} unit charge is not positive")
    return first * 1e-12, (4.0 * run4 - first) / 3.0 * 1e-12


def out_slope(sources, prefix):
    """Relative change of a unit current per volt of out, from out at 0.15 and 0.25 V."""
    nominal, low, high = need(sources, [f"i_{prefix}_na", f"i_{prefix}_015_na",
                                        f"i_{prefix}_025_na"], "sources")
    if nominal <= 0:
        raise BlockError(f"sources: {prefix} unit current is not positive")
    return (high - low) / (0.1 * nominal)


def gain_charges(gain, prefix, p):
    """Unit charge of a first pulse onto the cell, and the calibration's charge over it
    with out at 0.2 V, from the gain testbench.

    Its pulses onto cal_cap ramp the capacitor, the pull-up's from vccal_lo and the
    pull-down's from vccal_hi, so the ratio divides out the out slope at the middle of that
    ramp as the model applies it. The switches' leakage is in the testbench's charges and
    is taken out, since the model adds it back."""
    cal_pc, meas_pc, low, high = need(gain, [f"q_{prefix}_cal_pc", f"q_{prefix}_meas_pc",
                                             "vccal_lo", "vccal_hi"], "gain")
    if cal_pc <= 0 or meas_pc <= 0:
        raise BlockError(f"gain: {prefix} unit charge is not positive")
    if not 0 < low < high:
        raise BlockError(f"gain: cal_cap went from {low:g} to {high:g} V under a pull-up pulse")
    up = prefix == "up"
    sign = 1.0 if up else -1.0
    slope = p.up_slope_per_v if up else p.dn_slope_per_v
    cell = meas_pc * 1e-12 - sign * p.leak_cell_a * p.period_s
    cal = cal_pc * 1e-12 - sign * p.leak_cal_a * p.period_s
    middle = (low if up else high) + sign * 0.5 * cell / p.ccal_f
    return cell, cal / (cell * (1.0 + slope * (middle - p.vref_v)))


def build_params(sources, gain, switches, stage, noise, decision, spectrum):
    """Model parameters from the figures of the block runs at one corner."""
    p = Params()
    p.period_s = PERIOD_S
    p.cdl_f = CELL_F
    p.vref_v = 0.2

    ccal_pf, drift_pa, leak_ccal_pa = need(switches, ["ccal_pf", "ccal_drift_pa", "leak_ccal_pa"],
                                           "cal_switches")
    p.ccal_f = ccal_pf * 1e-12
    p.leak_cal_a = drift_pa * 1e-12
    # the open out-ccal switch takes its leakage from the current meant for the cell
    p.leak_cell_a = -leak_ccal_pa * 1e-12

    # unit charges: the scale onto the cell and onto cal_cap from the gain testbench, the
    # pattern dependence and the out slope from the sources testbench
    p.dn_slope_per_v = out_slope(sources, "dn")
    p.up_slope_per_v = out_slope(sources, "up")
    dn_first, dn_next = unit_charges(sources, "dn")
    up_first, up_next = unit_charges(sources, "up")
    dn_cell, p.dn_cal_ratio = gain_charges(gain, "dn", p)
    up_cell, p.up_cal_ratio = gain_charges(gain, "up", p)
    p.q_dn_first_c, p.q_dn_next_c = dn_cell, dn_cell * dn_next / dn_first
    p.q_up_first_c, p.q_up_next_c = up_cell, up_cell * up_next / up_first

    gain_db, pole_khz, offset_mv = need(stage, ["gain_db", "pole_khz", "offset_mv"], "input_stage")
    p.gain = 10.0 ** (gain_db / 20.0)
    p.pole_hz = pole_khz * 1e3
    ff_noise_uv, ff_offset_mv, decide_us = need(decision, ["ff_noise_uv", "ff_offset_mv",
                                                           "ff_decide_us"], "decision_noise")
    # decision_ff decides up above its offset, so its offset lowers the RE that the loop holds
    p.offset_v = offset_mv * 1e-3 - ff_offset_mv * 1e-3 / p.gain
    p.ff_noise_v = ff_noise_uv * 1e-6 / p.gain
    p.decide_s = decide_us * 1e-6

    (noise_gain_db,) = need(noise, ["noise_gain_db"], "input_noise")
    freq, density = spectrum
    noise_gain = 10.0 ** (noise_gain_db / 20.0)
    p.noise_freq_hz = tuple(float(f) for f in freq)
    p.noise_psd_v2_hz = tuple(float(d) for d in (density / noise_gain) ** 2)
    return p.check()
