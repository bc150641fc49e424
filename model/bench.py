#!/usr/bin/env python3
"""Model bench and its stand-in: block runs at the corner, the transistor loop at +5 nA, and the model's figures."""
import argparse
import concurrent.futures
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
# the stand-in runs beside the loop runs in CI, so its block decks go three at a time
STAND_IN_WORKERS = 3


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


def stand_in(params, vdd):
    """The whole-circuit figures from the model alone, for a corner whose transistor loop
    cannot run."""
    figures = {load: run.stand_in(params, load) for load in LOADS_A + STRETCH_LOADS_A}
    # cal_cap may sit anywhere between the rails when reset is released
    lock = max(run.lock_cycles(params, cap_v) for cap_v in (0.0, vdd))
    inl, _ = run.model_inl(params)

    for load, values in figures.items():
        name = load_name(load)
        print(f"model_we_re_{name}_mv = {values['we_re_mv']:.4f}")
        print(f"model_ripple_{name}_mv = {values['ripple_mv']:.4f}")
        print(f"model_err_{name}_pct = {values['err_pct']:.4f}")
    centre = 1000.0 * (run.WE_V - params.vref_v)
    rows = [figures[load] for load in LOADS_A]
    stretch = [figures[load] for load in STRETCH_LOADS_A]
    print(f"model_we_re_worst_mv = {run.farthest([row['we_re_mv'] for row in rows], centre):.4f}")
    print(f"model_ripple_worst_mv = {max(row['ripple_mv'] for row in rows):.4f}")
    print(f"model_err_worst_pct = {run.farthest([row['err_pct'] for row in rows], 0.0):.4f}")
    print(f"model_range_we_re_worst_mv = "
          f"{run.farthest([row['we_re_mv'] for row in stretch], centre):.4f}")
    print(f"model_range_err_worst_pct = {run.farthest([row['err_pct'] for row in stretch], 0.0):.4f}")
    print(f"model_lock_cycles = {lock}")
    print(f"model_inl_pct = {inl:.4f}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser()
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--blocks-only", action="store_true",
                       help="block runs and the model alone, without the transistor loop")
    modes.add_argument("--stand-in", action="store_true",
                       help="block runs and the model's figures of the whole-circuit rows")
    args = parser.parse_args(argv)
    env = environment()

    if args.stand_in:
        with concurrent.futures.ThreadPoolExecutor(max_workers=STAND_IN_WORKERS) as pool:
            params = block_params(env, pool)
        return stand_in(params, float(env["SIGNOFF_VDD"]))

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(BLOCK_DECKS) + 1) as pool:
        loop_job = None if args.blocks_only else pool.submit(transistor_loop, env)
        params = block_params(env, pool)

        # model figures, each from the corner's parameters
        model_pct = run.estimate_pct(params, LOOP_LOAD_A)
        # the stretch range, judged at slow by the loop's rows
        stretch = {load: run.estimate_pct(params, load) for load in STRETCH_LOADS_A}
        inl, _ = run.model_inl(params)
        noise = run.model_noise(params)
        worst_load, irn = run.worst(noise)
        transistors = loop_job.result() if loop_job else None

    print(f"unit_up_na = {params.q_up_next_c / params.period_s * 1e9:.4f}")
    print(f"unit_dn_na = {params.q_dn_next_c / params.period_s * 1e9:.4f}")
    print(f"offset_mv = {params.offset_v * 1e3:.4f}")
    print(f"model_err_pct = {model_pct:.4f}")
    for load, value in stretch.items():
        print(f"model_err_{load_name(load)}_pct = {value:.4f}")
    if transistors:
        print(f"transistor_err_pct = {transistors['err_pct']:.4f}")
        print(f"transistor_p0 = {transistors['p0']:.0f}")
        print(f"transistor_n0 = {transistors['n0']:.0f}")
        print(f"agree_pct = {run.agreement_pct(model_pct, transistors['err_pct']):.4f}")
    print(f"inl_pct = {inl:.4f}")
    for load, value in noise.items():
        print(f"irn_{load_name(load)}_pa = {value:.3f}")
    print(f"irn_pa = {irn:.3f}")
    print(f"irn_worst_load_na = {worst_load * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (blocks.BlockError, loop_post.LogError, run.RunError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
