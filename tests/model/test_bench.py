import pytest

import bench
from jewelo_model import Params, blocks, run

LOADS = bench.LOADS_A + bench.STRETCH_LOADS_A
CENTRE = 200.0


def stand_in_table(**changes):
    """Stand-in figures near the centre at every load, with some loads changed."""
    table = {load: {"we_re_mv": 200.1, "ripple_mv": 0.5, "err_pct": 0.1} for load in LOADS}
    for name, (load, key, value) in changes.items():
        table[load] = dict(table[load], **{key: value})
    return table


def printed(lines):
    values = {}
    for text in lines:
        name, value = text.split(" = ")
        assert name not in values, f"{name} printed twice"
        values[name] = float(value)
    return values


def test_line_prints_a_finite_number_only():
    assert bench.line("agree_pct", 0.25) == "agree_pct = 0.2500"
    assert bench.line("model_lock_cycles", 9, "d") == "model_lock_cycles = 9"
    for value in (float("nan"), float("inf"), None, "0.25"):
        with pytest.raises(run.RunError):
            bench.line("agree_pct", value)


def test_stand_in_lines_print_each_load_and_the_lock():
    table = stand_in_table(a=(-15e-9, "we_re_mv", 199.2), b=(10e-9, "ripple_mv", 0.9))
    values = printed(bench.stand_in_lines(table, 9, CENTRE))
    assert values["model_we_re_m15na_mv"] == pytest.approx(199.2)
    assert values["model_ripple_p10na_mv"] == pytest.approx(0.9)
    assert values["model_err_p5na_pct"] == pytest.approx(0.1)
    assert values["model_lock_cycles"] == 9
    assert "model_inl_pct" not in values


@pytest.mark.parametrize("first, second", [(-5e-9, 10e-9), (10e-9, -5e-9)])
def test_stand_in_worst_over_the_rows_in_both_orders(first, second):
    # 199.0 lies farther from the 200 mV centre than 200.8 does, though it is the smaller;
    # -1.2% lies farther from zero than +0.9%, and keeps its sign
    table = stand_in_table(a=(first, "we_re_mv", 199.0), b=(second, "we_re_mv", 200.8))
    table[first] = dict(table[first], err_pct=-1.2, ripple_mv=0.4)
    table[second] = dict(table[second], err_pct=0.9, ripple_mv=1.6)
    values = printed(bench.stand_in_lines(table, 1, CENTRE))
    assert values["model_we_re_worst_mv"] == pytest.approx(199.0)
    assert values["model_err_worst_pct"] == pytest.approx(-1.2)
    assert values["model_ripple_worst_mv"] == pytest.approx(1.6)


@pytest.mark.parametrize("first, second", [(-15e-9, 15e-9), (15e-9, -15e-9)])
def test_stand_in_range_takes_the_stretch_loads_alone(first, second):
    table = stand_in_table(a=(first, "err_pct", 3.5), b=(second, "err_pct", -2.0),
                           c=(first, "we_re_mv", 201.0), d=(second, "we_re_mv", 198.5),
                           # a row load's figures stay out of the range figures, and back
                           e=(0.0, "err_pct", -4.5), f=(5e-9, "we_re_mv", 210.0))
    values = printed(bench.stand_in_lines(table, 1, CENTRE))
    assert values["model_range_err_worst_pct"] == pytest.approx(3.5)
    assert values["model_range_we_re_worst_mv"] == pytest.approx(198.5)
    assert values["model_err_worst_pct"] == pytest.approx(-4.5)
    assert values["model_we_re_worst_mv"] == pytest.approx(210.0)


def test_stand_in_lines_need_every_load():
    table = stand_in_table()
    del table[15e-9]
    with pytest.raises(run.RunError, match="p15na"):
        bench.stand_in_lines(table, 1, CENTRE)
    table = stand_in_table(a=(0.0, "err_pct", float("nan")))
    with pytest.raises(run.RunError):
        bench.stand_in_lines(table, 1, CENTRE)


@pytest.mark.parametrize("model_pct, transistor_pct", [(0.39, -0.42), (-0.42, 0.39)])
def test_agreement_lines(model_pct, transistor_pct):
    values = printed(bench.agreement_lines(model_pct, {"err_pct": transistor_pct,
                                                       "p0": 131.0, "n0": 130.0}))
    # the two errors lie on either side of zero, so their distance is their sum
    assert values["agree_pct"] == pytest.approx(0.81)
    assert values["model_err_pct"] == pytest.approx(model_pct)
    assert values["transistor_err_pct"] == pytest.approx(transistor_pct)
    assert (values["transistor_p0"], values["transistor_n0"]) == (131, 130)


def test_agreement_lines_need_the_transistor_figures():
    with pytest.raises(run.RunError, match="n0"):
        bench.agreement_lines(0.1, {"err_pct": 0.2, "p0": 131.0})
    with pytest.raises(run.RunError):
        bench.agreement_lines(float("nan"), {"err_pct": 0.2, "p0": 131.0, "n0": 130.0})


def test_arguments():
    assert not bench.parse([]).agreement
    assert bench.parse(["--agreement"]).agreement
    # the stand-in and blocks-only modes are the plain model bench now
    for gone in (["--stand-in"], ["--blocks-only"], ["--agreement", "extra"]):
        with pytest.raises(SystemExit):
            bench.parse(gone)


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.sp"),
                        ("SIGNOFF_NETLIST", "n.sp"), ("SIGNOFF_CORNER", "typ"),
                        ("SIGNOFF_VDD", "0.5"), ("SIGNOFF_VDDH", "1.2")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "block_params", lambda env, pool: Params.ideal())


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(blocks.BlockError, match="SIGNOFF_NETLIST"):
        bench.main([])


def test_model_bench_runs_no_transistor_loop(signoff_env, monkeypatch, capsys):
    def no_loop(env):
        raise AssertionError("the model bench ran the transistor loop")
    model_inl, model_noise = run.model_inl, run.model_noise
    monkeypatch.setattr(bench, "transistor_loop", no_loop)
    monkeypatch.setattr(run, "model_inl", lambda params: model_inl(params, windows=1))
    monkeypatch.setattr(run, "model_noise", lambda params: model_noise(params, windows=2))
    assert bench.main([]) == 0
    values = printed(capsys.readouterr().out.split("\n")[:-1])
    for name in ("inl_pct", "irn_pa", "model_err_pct", "model_err_mean_m15na_pct",
                 "model_we_re_worst_mv", "model_err_p5na_pct", "model_lock_cycles",
                 "model_range_err_worst_pct"):
        assert name in values
    for name in ("agree_pct", "transistor_err_pct", "model_inl_pct"):
        assert name not in values
    # the ideal loop holds WE - RE at 200 mV and estimates +5 nA within a count
    assert values["model_we_re_worst_mv"] == pytest.approx(200.0, abs=1.0)
    assert values["model_err_pct"] == pytest.approx(0.0, abs=0.6)


def test_agreement_bench_prints_nothing_when_its_loop_stops(signoff_env, monkeypatch, capsys):
    def stopped(env):
        raise blocks.BlockError("loop: timestep too small")
    monkeypatch.setattr(bench, "transistor_loop", stopped)
    with pytest.raises(blocks.BlockError, match="timestep"):
        bench.main(["--agreement"])
    assert capsys.readouterr().out == ""


def test_agreement_bench_against_a_finished_loop(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(bench, "transistor_loop",
                        lambda env: {"err_pct": 1.5, "p0": 128.0, "n0": 129.0})
    assert bench.main(["--agreement"]) == 0
    values = printed(capsys.readouterr().out.split("\n")[:-1])
    assert set(values) == {"model_err_pct", "transistor_err_pct", "transistor_p0",
                           "transistor_n0", "agree_pct"}
    assert values["agree_pct"] == pytest.approx(abs(values["model_err_pct"] - 1.5), abs=1e-4)
