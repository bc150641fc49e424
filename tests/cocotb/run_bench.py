"""Builds jewelo_logic for Icarus, runs the cocotb logic bench and prints its figures."""
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / name for name in ("jewelo_divider.sv", "jewelo_lock.sv", "jewelo_logic.sv")]
TOP = "jewelo_logic"
MODULE = "logic_bench"
LAST_TEST = "totals"


class BenchError(Exception):
    pass


def tail(path, lines=30):
    if not path.exists():
        return f"({path} was not written)"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def read_results(path):
    """Names of the tests that passed and of those that did not, in the order they ran."""
    if not path.exists():
        raise BenchError(f"{path} was not written")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} does not parse: {error}")
    passed, failed = [], []
    for case in tree.iter("testcase"):
        bad = any(child.tag in ("failure", "error", "skipped") for child in case)
        (failed if bad else passed).append(case.get("name"))
    return passed, failed


def read_tally(path, cases):
    if not path.exists():
        raise BenchError(f"{path} was not written: the run ended before its last test")
    try:
        records = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} does not parse: {error}")
    if len(records) != cases:
        raise BenchError(f"{len(records)} case records for {cases} cases")
    for record in records:
        if not isinstance(record.get("windows"), int) or not isinstance(record.get("failures"), int):
            raise BenchError(f"incomplete case record {record!r}")
    return records


def main():
    out = Path(sys.argv[1]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.xml"
    tally = out / "tally.json"
    log = out / "sim.log"
    for stale in (results, tally, log):
        stale.unlink(missing_ok=True)

    # build and run
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=out / "sim_build",
                     timescale=("1ns", "1ns"), build_args=["-Wall", "-Wno-timescale"], always=True)
        runner.test(hdl_toplevel=TOP, test_module=MODULE, test_dir=out, build_dir=out / "sim_build",
                    results_xml=str(results), log_file=log, seed=1,
                    extra_env={"LOGIC_BENCH_TALLY": str(tally), "PYTHONDONTWRITEBYTECODE": "1"})
    except (RuntimeError, SystemExit) as error:
        print(f"logic bench: the simulation did not run through ({error}); end of {log}:")
        print(tail(log))
        return 1

    # results
    try:
        passed, failed = read_results(results)
        if failed:
            raise BenchError(f"tests that raised or failed: {', '.join(failed)}")
        if not passed or passed[-1] != LAST_TEST:
            raise BenchError(f"the run ended before its last test, {LAST_TEST}")
        records = read_tally(tally, len(passed) - 1)
    except BenchError as error:
        print(f"logic bench: {error}; end of {log}:")
        print(tail(log))
        return 1

    for record in records:
        print(f"case {record['case']}: {record['windows']} windows, {record['failures']} failures")
        for miss in record["misses"]:
            print(f"  miss: {miss}")
    print(f"log: {log}")
    print(f"failures = {sum(record['failures'] for record in records)}")
    print(f"windows = {sum(record['windows'] for record in records)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
