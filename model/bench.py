#!/usr/bin/env python3
"""Model bench, and with --agreement the model against the transistor loop at +5 nA."""
import argparse
import concurrent.futures
import math
import numbers
import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop_post  # noqa: E402
from jewelo_model import blocks, run  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "jewelo.toml")
BLOCK_DECKS = {
    "sources": "benches/sources.sp",
    "gain": "benches/gain.sp",
    "cal_switches": "benches/cal_switches.sp",
    "input_stage": "benches/input_stage.sp",
    "input_noise": "benches/input_noise.sp",
    "decision_noise": "benches/decision_noise.sp",
}
LOOP_DECK = "benches/loop.sp"
LOOP_LOAD_A = 5e-9
LOADS_A = (-5e-9, 0.0, 5e-9, 10e-9)
STRETCH_LOADS_A = (-15e-9, 15e-9)
# both benches run beside the loop runs in CI, so their decks go three at a time
BLOCK_WORKERS = 3


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDH")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BlockError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def spice_options():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def netlist_cells(netlist):
    """Subcircuits that the netlist defines, so the decks' own copies are dropped."""
    cells = set()
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                cells.add(words[1])
    return cells


def deck(env, path, extra=None):
    parameters = {"vdd": env["SIGNOFF_VDD"], "vddh": env["SIGNOFF_VDDH"]}
    parameters.update(extra or {})
    return blocks.assemble(os.path.join(ROOT, path), env["SIGNOFF_HEADER"],
                           env["SIGNOFF_NETLIST"], spice_options(), parameters,
                           netlist_cells(env["SIGNOFF_NETLIST"]), ROOT)


def transistor_loop(env):
    folder = os.path.join(env["SIGNOFF_DIR"], "loop")
    text = blocks.run_deck(folder, deck(env, LOOP_DECK, {"iload": "5n"}))
    values = loop_post.read_figures(text)
    result = loop_post.errors(values)
    result["p0"], result["n0"] = values["p0"], values["n0"]
    return result


def block_params(env, pool):
    """The block decks at the corner, and the model parameters from their logs."""
    work = env["SIGNOFF_DIR"]
    jobs = {name: pool.submit(blocks.run_deck, os.path.join(work, name), deck(env, path))
            for name, path in BLOCK_DECKS.items()}
    logs = {name: job.result() for name, job in jobs.items()}
    with open(os.path.join(work, "input_noise", "input_noise.txt")) as handle:
        spectrum = blocks.read_spectrum(handle.read())
    params = blocks.build_params(*(blocks.figures(logs[name]) for name in
                                   ("sources", "gain", "cal_switches", "input_stage",
                                    "input_noise", "decision_noise")), spectrum)
    params.save(os.path.join(work, "params.json"))
    return params


def load_name(load):
    return f"{'m' if load < 0 else 'p'}{abs(load) * 1e9:.0f}na"


def line(name, value, form=".4f"):
    """One printed figure; a figure that is not a finite number is never printed."""
    if not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise run.RunError(f"{name} is not a finite number: {value!r}")
    return f"{name} = {value:{form}}"


def stand_in_lines(figures, lock, centre):
    """Stand-ins for the slow whole-circuit rows, whose +10 nA transistor run stops. figures maps
    each load to run.stand_in's figures; centre is the WE minus RE aimed at, in mV."""
    missing = [load_name(load) for load in LOADS_A + STRETCH_LOADS_A if load not in figures]
    if missing:
        raise run.RunError("no stand-in figures at " + ", ".join(missing))
    lines = []
    for load in LOADS_A + STRETCH_LOADS_A:
        name, values = load_name(load), figures[load]
        lines.append(line(f"model_we_re_{name}_mv", values["we_re_mv"]))
        lines.append(line(f"model_ripple_{name}_mv", values["ripple_mv"]))
        lines.append(line(f"model_err_{name}_pct", values["err_pct"]))
    rows = [figures[load] for load in LOADS_A]
    stretch = [figures[load] for load in STRETCH_LOADS_A]
    lines += [
        line("model_we_re_worst_mv", run.farthest([row["we_re_mv"] for row in rows], centre)),
        line("model_ripple_worst_mv", max(row["ripple_mv"] for row in rows)),
        line("model_err_worst_pct", run.farthest([row["err_pct"] for row in rows], 0.0)),
        line("model_range_we_re_worst_mv",
             run.farthest([row["we_re_mv"] for row in stretch], centre)),
        line("model_range_err_worst_pct", run.farthest([row["err_pct"] for row in stretch], 0.0)),
        line("model_lock_cycles", lock, "d"),
    ]
    return lines


def model_lines(params, vdd):
    """The model bench's figures from the corner's parameters, the slow stand-ins last."""
    model_pct = run.estimate_pct(params, LOOP_LOAD_A)
    means = {load: run.estimate_pct(params, load) for load in STRETCH_LOADS_A}
    inl, _ = run.model_inl(params)
    noise = run.model_noise(params)
    worst_load, irn = run.worst(noise)
    figures = {load: run.stand_in(params, load) for load in LOADS_A + STRETCH_LOADS_A}
    # cal_cap may sit anywhere between the rails when reset is released
    lock = max(run.lock_cycles(params, cap_v) for cap_v in (0.0, vdd))

    lines = [line("unit_up_na", params.q_up_next_c / params.period_s * 1e9),
             line("unit_dn_na", params.q_dn_next_c / params.period_s * 1e9),
             line("offset_mv", params.offset_v * 1e3),
             line("model_err_pct", model_pct)]
    lines += [line(f"model_err_mean_{load_name(load)}_pct", value) for load, value in means.items()]
    lines.append(line("inl_pct", inl))
    lines += [line(f"irn_{load_name(load)}_pa", value, ".3f") for load, value in noise.items()]
    lines += [line("irn_pa", irn, ".3f"), line("irn_worst_load_na", worst_load * 1e9, ".1f")]
    return lines + stand_in_lines(figures, lock, 1000.0 * (run.WE_V - params.vref_v))


def agreement_lines(model_pct, transistors):
    """The agreement bench's figures: both estimate errors at +5 nA and their distance."""
    missing = [name for name in ("err_pct", "p0", "n0") if name not in transistors]
    if missing:
        raise run.RunError("the transistor loop gave no " + ", ".join(missing))
    return [line("model_err_pct", model_pct),
            line("transistor_err_pct", transistors["err_pct"]),
            line("transistor_p0", transistors["p0"], ".0f"),
            line("transistor_n0", transistors["n0"], ".0f"),
            line("agree_pct", run.agreement_pct(model_pct, transistors["err_pct"]))]


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--agreement", action="store_true",
                        help="the transistor loop at +5 nA beside the model, and their agreement")
    return parser.parse_args(argv)


def main(argv):
    args = parse(argv)
    env = environment()

    if not args.agreement:
        with concurrent.futures.ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
            params = block_params(env, pool)
        lines = model_lines(params, float(env["SIGNOFF_VDD"]))
    else:
        # the loop takes one worker from the start, the block decks share the others
        with concurrent.futures.ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
            loop_job = pool.submit(transistor_loop, env)
            params = block_params(env, pool)
            model_pct = run.estimate_pct(params, LOOP_LOAD_A)
            # a loop run that stops raises here, and nothing is printed
            transistors = loop_job.result()
        lines = agreement_lines(model_pct, transistors)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (blocks.BlockError, loop_post.LogError, run.RunError, OSError) as error:
        print(f"model/bench.py: {error}", file=sys.stderr)
        sys.exit(1)
