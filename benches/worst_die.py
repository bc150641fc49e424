#!/usr/bin/env python3
"""The loop at typical and +10 nA on the die whose pull-up lies furthest from nominal.

Runs the gain testbench over its mismatch samples at typical, takes the sample whose pull-up
charge on cal_cap (q_up_cal_pc) lies furthest from the nominal run's, reads the drawn w, l,
delvto and factuo of that sample's source devices (names from ngspice's expanded listing,
values printed by name after an operating point), and runs
the schematic loop testbench at typical and +10 nA twice: as drawn (nominal) and with those
source devices altered to the sample's values, every other device nominal. Prints both
estimate errors. Gates nothing; the README records its runs.

    python3 benches/worst_die.py [--out build/worst_die]
"""
import argparse
import glob
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/jewelo.toml"
FIGURE = "q_up_cal_pc"
PARAMS = ("w", "l", "delvto", "factuo")
# the sources in the gain testbench and in the loop testbench's potentiostat
GAIN_PREFIX = "xsrc"
LOOP_PREFIX = "xpot.xcore.xsrc"
LOOP_RUN = "typ_iload_10n"


class DieError(Exception):
    pass


def read_figure(text, name=FIGURE):
    """The one value that a run printed as 'name = value'."""
    words = set(re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M))
    if not words:
        raise DieError(f"{name} is not printed")
    if len(words) > 1:
        raise DieError(f"{name} printed with different values")
    word = words.pop()
    try:
        return float(word)
    except ValueError:
        raise DieError(f"garbled value for {name}: {word!r}")


def furthest(values, nominal):
    """The sample whose value lies furthest from nominal, either side."""
    if not values:
        raise DieError("no samples")
    return max(values, key=lambda sample: abs(values[sample] - nominal))


def read_names(text, prefix):
    """The device instances under prefix in a 'listing expand' (ngspice cuts its long lines, so
    their parameters are asked for by name afterwards)."""
    pattern = re.compile(r"^\s*\d+ : (n\." + re.escape(prefix) + r"\.[\w.]+)\s")
    names = sorted({match.group(1) for match in map(pattern.match, text.splitlines()) if match})
    if not names:
        raise DieError(f"no device under {prefix} in the listing")
    return names


def asks(names):
    """ngspice print lines for w, l, delvto and factuo of each device."""
    return [f"print @{name}[{key}]" for name in names for key in PARAMS]


def read_values(text, names):
    """{instance: {w, l, delvto, factuo}} from the printed '@instance[param] = value' lines."""
    found = {}
    for name, key, word in re.findall(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", text, re.M):
        if (name, key) in found and found[(name, key)] != word:
            raise DieError(f"{name}[{key}] printed with different values")
        found[(name, key)] = word
    devices = {}
    for name in names:
        devices[name] = {}
        for key in PARAMS:
            if (name, key) not in found:
                raise DieError(f"{name}: no {key} printed")
            try:
                devices[name][key] = float(found[(name, key)])
            except ValueError:
                raise DieError(f"{name}: garbled {key}: {found[(name, key)]!r}")
    return devices


def altered(deck, devices, old, new):
    """The deck with alter lines for the devices, moved from prefix old to new, first in .control."""
    if deck.count(".control\n") != 1:
        raise DieError("the deck has no single .control section")
    lines = []
    for name, values in sorted(devices.items()):
        if not name.startswith(f"n.{old}."):
            raise DieError(f"{name} is not under {old}")
        target = f"n.{new}." + name[len(f"n.{old}."):]
        lines += [f"alter @{target}[{key}]={values[key]!r}" for key in PARAMS]
    return deck.replace(".control\n", ".control\n" + "\n".join(lines) + "\n", 1)


def ngspice(folder, deck, init):
    """Runs a deck in its folder with the signoff run's ngspice init; returns what it printed on
    standard output, kept apart from its warnings, which ngspice writes into the middle of lines.
    A device that it could not find fails the run."""
    stem = os.path.join(folder, deck.replace(".sp", ""))
    env = dict(os.environ, SPICE_USERINIT_DIR=init)
    with open(stem + ".log", "w") as out, open(stem + ".err", "w") as err:
        subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, stdout=out, stderr=err)
    with open(stem + ".err") as text:
        refused = re.findall(r"^Error: no such device or model name (\S+)", text.read(), re.M)
    if refused:
        raise DieError(f"{deck}: ngspice found no device {refused[0]}")
    with open(stem + ".log") as text:
        return text.read()


def signoff(*args):
    result = subprocess.run(["signoff", "sim", CONFIG, *args], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    # 1 is a missed row (the gain row is listed as missed); the figures are read from the runs' own logs
    if result.returncode not in (0, 1):
        raise DieError(f"signoff sim {' '.join(args)} exited {result.returncode}: {result.stderr.strip()}")


def loop_error(log_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches/loop_post.py"), log_path],
                            capture_output=True, text=True)
    if result.returncode:
        raise DieError(f"loop_post on {log_path}: {result.stderr.strip()}")
    return read_figure(result.stdout, "err_pct")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "build/worst_die"))
    out = os.path.abspath(parser.parse_args(argv).out)
    shutil.rmtree(out, ignore_errors=True)
    try:
        signoff("gain", "--corner", "typ", "--out", os.path.join(out, "gain"))
        runs = os.path.join(out, "gain/spec/gain")
        with open(os.path.join(runs, "typ/run.log")) as text:
            nominal = read_figure(text.read())
        values = {}
        for folder in glob.glob(os.path.join(runs, "typ_sample_*")):
            with open(os.path.join(folder, "run.log")) as text:
                values[os.path.basename(folder)] = read_figure(text.read())
        worst = furthest(values, nominal)
        gain_init = os.path.join(out, "gain/spice")
        sample = os.path.join(runs, worst)
        with open(os.path.join(sample, "run.sp")) as text:
            deck = text.read()
        if deck.count(".control\n") != 1 or ".endc" not in deck:
            raise DieError(f"{worst}: no single .control section")
        start, end = deck.index(".control\n"), deck.index(".endc")
        with open(os.path.join(sample, "listing.sp"), "w") as probe:
            probe.write(deck[:start] + ".control\nlisting expand\n" + deck[end:])
        names = read_names(ngspice(sample, "listing.sp", gain_init), GAIN_PREFIX)
        with open(os.path.join(sample, "values.sp"), "w") as probe:
            probe.write(deck[:start] + ".control\nop\n" + "\n".join(asks(names)) + "\n" + deck[end:])
        devices = read_values(ngspice(sample, "values.sp", gain_init), names)
        # the nominal gain deck with only the sources altered must give the sample's charge back
        nominal_gain = os.path.join(runs, "typ")
        with open(os.path.join(nominal_gain, "run.sp")) as text:
            gain_deck = text.read()
        with open(os.path.join(nominal_gain, "die.sp"), "w") as deck_out:
            deck_out.write(altered(gain_deck, devices, GAIN_PREFIX, GAIN_PREFIX))
        again = read_figure(ngspice(nominal_gain, "die.sp", gain_init))
        if abs(again / values[worst] - 1) > 1e-3:
            raise DieError(f"the altered sources give {FIGURE} = {again}, not the sample's {values[worst]}")
        with open(os.path.join(out, "die.json"), "w") as record:
            json.dump({"sample": worst, FIGURE: values[worst], "nominal": nominal, "devices": devices}, record,
                      indent=1)

        signoff("loop", "--corner", "typ", "--at", "iload=10n", "--samples", "0", "--schematic",
                "--out", os.path.join(out, "loop"))
        nominal_run = os.path.join(out, "loop/spec/loop", LOOP_RUN)
        nominal_err = loop_error(os.path.join(nominal_run, "run.log"))
        die_run = os.path.join(out, "die")
        shutil.copytree(nominal_run, die_run)
        with open(os.path.join(die_run, "run.sp")) as text:
            loop_deck = text.read().replace(nominal_run, die_run)
        with open(os.path.join(die_run, "die.sp"), "w") as deck_out:
            deck_out.write(altered(loop_deck, devices, GAIN_PREFIX, LOOP_PREFIX))
        ngspice(die_run, "die.sp", os.path.join(out, "loop/spice"))
        die_err = loop_error(os.path.join(die_run, "die.log"))
    except (DieError, OSError) as error:
        print(f"worst_die: {error}", file=sys.stderr)
        return 1
    shift = 100 * (values[worst] / nominal - 1)
    print(f"worst_sample = {worst}")
    print(f"q_up_cal_pc = {values[worst]:.5f} (nominal {nominal:.5f}, {shift:+.2f}%; "
          f"{again:.5f} with only the sources altered)")
    print(f"err_pct_nominal = {nominal_err:.4f}")
    print(f"err_pct_die = {die_err:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
