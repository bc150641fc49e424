#!/usr/bin/env python3
"""Turn the loop bench's first window into the estimate error, RE's band and the run's cost."""
import bisect
import math
import os
import re
import sys

SPAN_NA = 15.0
UNIT_NA = 20.0
MIN_WINDOW = 128
MARKER_MARGIN = 64
IEST_LIMIT = 32767
# RE is sampled this long before each CLK fall, where the pulses change
SAMPLE_LEAD_S = 0.5e-6
WAVE_FILE = "re_wave.txt"
NAMES = ("iload_na", "win_cycles", "sim_periods", "p0", "n0", "kf",
         "p_count", "n_count", "nf", "iest_pa", "win_length", "fault",
         "t_ws", "t_we", "period_s", "fall_phase_s")
COUNTS = ("win_cycles", "p0", "n0", "p_count", "n_count", "iest_pa", "win_length", "fault")
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


class LogError(Exception):
    pass


def read_figures(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise LogError(f"garbled value for {name}: {word!r}")
        if not math.isfinite(value):
            raise LogError(f"{name} is not finite")
        if name in COUNTS and value != int(value):
            raise LogError(f"{name} is not a whole number: {word!r}")
        if name in values and values[name] != value:
            raise LogError(f"{name} printed twice with different values")
        values[name] = value
    times = CPU.findall(text)
    if len(times) == 1:
        try:
            values["analysis_s"] = float(times[0])
        except ValueError:
            raise LogError(f"garbled analysis time: {times[0]!r}")
    missing = [name for name in NAMES + ("analysis_s",) if name not in values]
    if missing:
        raise LogError("missing: " + ", ".join(missing))
    return values


def check_iest(iest, exact):
    """IEST is NF*20000/M rounded toward zero and held within 16 bits."""
    if abs(exact) >= IEST_LIMIT:
        return iest == math.copysign(IEST_LIMIT, exact)
    slack = 1e-3
    return (abs(iest) <= abs(exact) + slack and abs(exact) - abs(iest) < 1 + slack
            and (iest == 0 or (iest > 0) == (exact > 0)))


def errors(values):
    if values["fault"] != 0:
        raise LogError("the logic flagged FAULT")

    # calibration: KF is p0/n0 rounded down to Q2.14
    p0, n0, kf = values["p0"], values["n0"], values["kf"]
    if p0 <= 0 or n0 <= 0 or not -1e-6 <= p0 / n0 - kf < 2.0**-14 + 1e-6:
        raise LogError(f"kf {kf:g} is not p0/n0 = {p0:g}/{n0:g}")

    # window: p + n is its actual length, which ends on the first limit-cycle
    # marker at or after the requested length, or MARKER_MARGIN periods later
    p, n, length = values["p_count"], values["n_count"], values["win_length"]
    requested = max(values["win_cycles"], MIN_WINDOW)
    if p < 0 or n < 0 or p + n != length:
        raise LogError(f"counts {p:g} + {n:g} do not fill a window of {length:g}")
    if not requested <= length <= requested + MARKER_MARGIN:
        raise LogError(f"window of {length:g} periods for {values['win_cycles']:g} requested")
    # one decision a period: a clock that crosses twice per edge counts more
    lasted = (values["t_we"] - values["t_ws"]) / values["period_s"]
    if abs(lasted - length) > 0.25:
        raise LogError(f"the window lasted {lasted:.3f} periods for {length:g} decisions")
    if values["sim_periods"] <= length:
        raise LogError(f"{values['sim_periods']:g} periods simulated for a window of {length:g}")

    # NF must be Kf*n - p to within the Q2.14 rounding of Kf
    if abs(values["nf"] - (kf * n - p)) > n * 2.0**-14 + 1e-6:
        raise LogError("nf disagrees with kf*n - p")
    if not check_iest(values["iest_pa"], values["nf"] * UNIT_NA * 1000.0 / length):
        raise LogError(f"iest_pa {values['iest_pa']:g} is not nf*20000/{length:g}")

    estimate_na = values["iest_pa"] / 1000.0
    raw_na = (n - p) * UNIT_NA / length
    load_na = values["iload_na"]
    return {
        "estimate_na": estimate_na,
        "err_pct": 100.0 * (estimate_na - load_na) / SPAN_NA,
        "raw_err_pct": 100.0 * (raw_na - load_na) / SPAN_NA,
        "core_s_per_period": values["analysis_s"] / values["sim_periods"],
    }


def read_wave(text):
    """Times and values of one vector written by ngspice's wrdata."""
    times, values = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise LogError(f"garbled waveform line {number}: {line!r}")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise LogError(f"waveform line {number} is not finite")
        if times and time < times[-1]:
            raise LogError(f"waveform time runs backwards at line {number}")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise LogError("the waveform is empty")
    return times, values


def sample(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise LogError(f"no waveform at {time:g} s")
    index = max(bisect.bisect_left(times, time), 1)
    t0, t1 = times[index - 1], times[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def band(times, values, start, end, period, fall_phase):
    """RE's limit-cycle band over a window, sampled just before each CLK fall.

    The window's charge runs from the first fall after its start to the first
    fall after its end, so both of those falls are sampled.
    """
    if not 0 < period or not start < end:
        raise LogError(f"window from {start:g} s to {end:g} s")
    first = math.floor((start - fall_phase) / period) + 1
    last = math.floor((end - fall_phase) / period) + 1
    levels = [sample(times, values, fall_phase + k * period - SAMPLE_LEAD_S)
              for k in range(first, last + 1)]
    inside = [value for time, value in zip(times, values) if start <= time <= end]
    if not inside:
        raise LogError("no waveform points inside the window")
    return {
        "re_start_mv": 1000.0 * levels[0],
        "re_end_mv": 1000.0 * levels[-1],
        "band_samples": len(levels),
        "ripple_mv": 1000.0 * (max(levels) - min(levels)),
        "ripple_raw_mv": 1000.0 * (max(inside) - min(inside)),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            values = read_figures(log.read())
        result = errors(values)
        with open(os.path.join(os.path.dirname(path), WAVE_FILE)) as wave:
            times, levels = read_wave(wave.read())
        result.update(band(times, levels, values["t_ws"], values["t_we"],
                           values["period_s"], values["fall_phase_s"]))
    except (OSError, LogError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
