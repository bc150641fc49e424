#!/usr/bin/env python3
"""Turn the loop bench's logged window into the estimate error as a share of the span."""
import math
import os
import re
import sys

SPAN_NA = 15.0
UNIT_NA = 20.0
NAMES = ("iload_na", "win_cycles", "sim_periods", "p0", "n0", "kf", "p_count", "n_count", "nf", "fault")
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


def errors(values):
    if values["fault"] != 0:
        raise LogError("the logic flagged FAULT")
    cycles = values["win_cycles"]
    p, n = values["p_count"], values["n_count"]
    if cycles <= 0 or p < 0 or n < 0 or p + n != cycles:
        raise LogError(f"counts {p:g} + {n:g} do not fill a window of {cycles:g}")

    # NF from the logic must be Kf*n - p to within the Q2.14 rounding of Kf
    if abs(values["nf"] - (values["kf"] * n - p)) > n * 2.0**-14 + 1e-6:
        raise LogError("nf disagrees with kf*n - p")

    estimate_na = values["nf"] * UNIT_NA / cycles
    raw_na = (n - p) * UNIT_NA / cycles
    load_na = values["iload_na"]
    return {
        "estimate_na": estimate_na,
        "err_pct": 100.0 * (estimate_na - load_na) / SPAN_NA,
        "raw_err_pct": 100.0 * (raw_na - load_na) / SPAN_NA,
        "core_s_per_period": values["analysis_s"] / values["sim_periods"],
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            result = errors(read_figures(log.read()))
    except (OSError, LogError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
