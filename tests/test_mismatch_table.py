import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch_table  # noqa: E402
from mismatch_table import TableError, misses, read_runs, report, stop_rate, worst  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
ERROR_LIMITS = (-5.0, 5.0)
HOLD_LIMITS = (180.0, 220.0)


def runs(spec=CASES, loads=(0.0, 10.0), samples=2):
    return read_runs(str(spec), list(loads), samples)


def by_die(found):
    return {(run["load_na"], run["sample"]): run for run in found}


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(CASES, tmp_path / "spec")
    return tmp_path / "spec"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_answer():
    found = by_die(runs())
    # Kf 1 with n - p = 126 over 256 periods: 9843.75 pA, read by the logic as 9843
    assert found[(10.0, 1)]["err_pct"] == pytest.approx(100 * (9.843 - 10) / 15, abs=1e-9)
    # Kf 1.0625: 1.0625 x 180 - 76 = 115.25, 9003.9 pA read as 9003
    assert found[(10.0, 2)]["err_pct"] == pytest.approx(100 * (9.003 - 10) / 15, abs=1e-9)
    assert found[(0.0, 1)]["err_pct"] == pytest.approx(100 * 0.156 / 15, abs=1e-9)
    assert found[(0.0, 1)]["we_re_mv"] == pytest.approx(221.30)
    assert (found[(10.0, 2)]["p0"], found[(10.0, 2)]["n0"], found[(10.0, 2)]["kf"]) == (136, 128, 1.0625)
    assert found[(10.0, 1)]["core_s_per_period"] == pytest.approx(0.7)


def test_stopped_run_keeps_its_time_and_calibration_only():
    stopped = by_die(runs())[(0.0, 2)]
    assert stopped["state"] == "stopped"
    assert stopped["stop_s"] == pytest.approx(11.48e-3)
    assert stopped["stop_period"] == pytest.approx(287.0)
    assert (stopped["p0"], stopped["n0"]) == (130, 129)
    # it printed we_re_mv = 400 after the stop
    assert "we_re_mv" not in stopped and "err_pct" not in stopped


def test_stop_rate_counts_a_stopped_run_as_not_finished():
    assert stop_rate(runs()) == {0.0: (1, 2), 10.0: (2, 2), "all": (3, 4)}


def test_stopped_run_is_never_a_zero(copy):
    # with the finished die at 0 nA inside the limits, a stopped die read as 0 would be the worst
    edit(copy / "typ_iload_0.0_sample_1/run.log", "we_re_mv = 2.2130000000e+02", "we_re_mv = 2.1500000000e+02")
    found = runs(copy)
    assert worst(found, "we_re_mv", HOLD_LIMITS)["we_re_mv"] == pytest.approx(215.0)
    assert misses(found, "we_re_mv", HOLD_LIMITS) == []
    only_stopped = [run for run in found if run["state"] != "finished"]
    assert worst(only_stopped, "err_pct", ERROR_LIMITS) is None
    assert misses(only_stopped, "err_pct", ERROR_LIMITS) == []
    line = next(line for line in report(found, ERROR_LIMITS, HOLD_LIMITS).splitlines() if "stopped at" in line)
    assert line == "| 0 nA | 2 | stopped at 11.480 ms | 287.0 |  |  | 130 | 129 | 1.007751 |  |"


def test_cut_off_run_is_not_finished(copy):
    log = copy / "typ_iload_0.0_sample_2/run.log"
    log.write_text(log.read_text().split("p0 = ")[0])
    found = by_die(runs(copy))
    assert found[(0.0, 2)]["state"] == "cut off"
    assert stop_rate(found.values())["all"] == (3, 4)
    assert "cut off by the time-out" in report(list(found.values()), ERROR_LIMITS, HOLD_LIMITS)


def die(sample, err_pct, we_re_mv, state="finished"):
    return {"state": state, "load_na": 10.0, "sample": sample, "err_pct": err_pct, "we_re_mv": we_re_mv}


@pytest.mark.parametrize("first, second, name, limits, expected", [
    (die(1, +3.0, 200.0), die(2, -4.0, 200.0), "err_pct", ERROR_LIMITS, 2),
    (die(1, +6.0, 200.0), die(2, -5.5, 200.0), "err_pct", ERROR_LIMITS, 1),
    (die(1, 0.0, 214.0), die(2, 0.0, 188.0), "we_re_mv", HOLD_LIMITS, 1),
    (die(1, 0.0, 221.0), die(2, 178.0, 178.0), "we_re_mv", HOLD_LIMITS, 2),
])
def test_worst_in_both_orders(first, second, name, limits, expected):
    assert worst([first, second], name, limits)["sample"] == expected
    assert worst([second, first], name, limits)["sample"] == expected


def test_misses_named_in_the_report():
    text = report(runs(), ERROR_LIMITS, HOLD_LIMITS)
    assert "Finished at 0 nA: 1 of 2 (50%)" in text
    assert "Finished at all loads: 3 of 4 (75%)" in text
    assert "Worst finished estimate error: -6.65% of span, sample 2 at +10 nA" in text
    assert "Worst finished WE − mean RE: 221.30 mV, sample 1 at 0 nA" in text
    assert "miss the estimate row (-5 to 5% of span): sample 2 at +10 nA (-6.65% of span)" in text
    assert "miss the re_hold row (180 to 220 mV): sample 1 at 0 nA (221.30 mV)" in text
    # 0.6, 0.7 and 0.8 core-seconds a period; the stopped run is left out
    assert "median 0.700 core-s per period, 1176 core-s" in text


def test_main_prints_the_table(capsys):
    assert mismatch_table.main([str(CASES), "--loads=0,10n", "--samples", "2"]) == 0
    assert "| +10 nA | 2 | finished | 560.0 | -6.65 | 199.62 | 136 | 128 | 1.062500 | 0.800 |" in capsys.readouterr().out


@pytest.mark.parametrize("word, load", [("-5n", -5.0), ("0.0", 0.0), ("10n", 10.0), ("1e-08", 10.0), ("5000p", 5.0)])
def test_load_words(word, load):
    assert mismatch_table.load_na(word) == pytest.approx(load)


@pytest.mark.parametrize("word", ["", "ten", "10nA", "5n5"])
def test_garbled_load_fails(word):
    with pytest.raises(TableError):
        mismatch_table.load_na(word)


def test_missing_run_fails(copy):
    shutil.rmtree(copy / "typ_iload_10n_sample_2")
    with pytest.raises(TableError):
        runs(copy)


def test_run_not_asked_for_fails():
    with pytest.raises(TableError):
        runs(loads=(10.0,))


@pytest.mark.parametrize("name", ["run.log", "cells.spice"])
def test_missing_file_fails(copy, name, capsys):
    (copy / "typ_iload_10n_sample_1" / name).unlink()
    with pytest.raises(OSError):
        runs(copy)
    assert mismatch_table.main([str(copy), "--loads=0,10n", "--samples", "2"]) == 1
    assert name in capsys.readouterr().err


def test_missing_folder_fails(tmp_path):
    assert mismatch_table.main([str(tmp_path / "none"), "--loads=10n", "--samples", "2"]) == 1


def test_schematic_core_fails(copy):
    edit(copy / "typ_iload_10n_sample_1/cells.spice", "* core, extracted by Magic\n", "")
    with pytest.raises(TableError):
        runs(copy)


@pytest.mark.parametrize("folder, old, new", [
    ("typ_iload_10n_sample_1", "we_re_mv = 2.0005000000e+02", "we_re_mv = 2.00O5e+02"),
    ("typ_iload_10n_sample_1", "we_re_mv = 2.0005000000e+02\n", ""),
    ("typ_iload_10n_sample_1", "we_re_mv = 2.0005000000e+02", "we_re_mv = 2.0005000000e+02\nwe_re_mv = 1.9e+02"),
    ("typ_iload_10n_sample_1", "iest_pa = 9843", "iest_pa = 9844"),
    ("typ_iload_10n_sample_1", "t_we                =  2.224000e-02\n", ""),
    ("typ_iload_10n_sample_1", "iload_na = 1.0000000000e+01", "iload_na = 5.0000000000e+00"),
    ("typ_iload_10n_sample_1", "sim_periods", "Error: no such vector x\nsim_periods"),
    ("typ_iload_10n_sample_1", "Initial Transient Solution", "Initial DC Solution"),
    ("typ_iload_0.0_sample_2", "time = 0.01148", "time = 0.0l148"),
    ("typ_iload_0.0_sample_2", "p0 = 130", "p0 = 130\np0 = 131"),
])
def test_garbled_log_fails(copy, folder, old, new):
    edit(copy / folder / "run.log", old, new)
    with pytest.raises(TableError):
        runs(copy)


def test_limits_read_from_the_locked_file():
    assert mismatch_table.limits(mismatch_table.LIMITS_FILE, "estimate") == ERROR_LIMITS
    assert mismatch_table.limits(mismatch_table.LIMITS_FILE, "re_hold") == HOLD_LIMITS
    with pytest.raises(TableError):
        mismatch_table.limits(mismatch_table.LIMITS_FILE, "no_such_row")
