import json
import math

import numpy as np
import pytest

from jewelo_model import DOWN, UP, Analog, ParameterError, Params, load_params
from jewelo_model import blocks
from jewelo_model.noise import noise_sequence, sampled_psd
from jewelo_model.run import RunError, inl_pct, rms_pa, worst


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_round_trip(tmp_path):
    params = Params.ideal()
    params.noise_freq_hz = (1.0, 10.0)
    params.noise_psd_v2_hz = (1e-12, 1e-13)
    params.save(tmp_path / "params.json")
    assert load_params(tmp_path / "params.json") == params


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        load_params(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"period_s": 4e-5, "cdl_f": ')
    with pytest.raises(ParameterError):
        load_params(path)


def test_missing_parameter_fails(tmp_path):
    data = Params.ideal().__dict__.copy()
    data["noise_freq_hz"], data["noise_psd_v2_hz"] = [], []
    del data["q_up_next_c"]
    with pytest.raises(ParameterError, match="q_up_next_c"):
        load_params(write(tmp_path, data))


def test_unknown_parameter_fails(tmp_path):
    data = Params.ideal().__dict__.copy()
    data["noise_freq_hz"], data["noise_psd_v2_hz"] = [], []
    data["q_up_c"] = 1e-12
    with pytest.raises(ParameterError, match="q_up_c"):
        load_params(write(tmp_path, data))


@pytest.mark.parametrize("name,value", [("gain", "20"), ("pole_hz", float("nan")),
                                        ("q_dn_first_c", -1e-12), ("ccal_f", 0.0)])
def test_bad_values_fail(tmp_path, name, value):
    data = Params.ideal().__dict__.copy()
    data["noise_freq_hz"], data["noise_psd_v2_hz"] = [], []
    data[name] = value
    with pytest.raises(ParameterError):
        load_params(write(tmp_path, data))


def test_figures_reads_names_and_refuses_two_values():
    assert blocks.figures("gain_db = 25.5\nnoise\n x = 3e-3 \n") == {"gain_db": 25.5, "x": 3e-3}
    with pytest.raises(blocks.BlockError):
        blocks.figures("gain_db = 25.5\ngain_db = 26\n")


def test_need_refuses_missing_and_nan():
    with pytest.raises(blocks.BlockError, match="pole_khz"):
        blocks.need({"gain_db": 1.0}, ["gain_db", "pole_khz"], "input_stage")
    with pytest.raises(blocks.BlockError):
        blocks.need({"gain_db": float("nan")}, ["gain_db"], "input_stage")


def test_unit_charges_first_and_next():
    sources = {"q_up_pc": 0.81, "q_up_run4_pc": 0.8025}
    first, rest = blocks.unit_charges(sources, "up")
    assert first == pytest.approx(0.81e-12)
    assert rest == pytest.approx(0.80e-12)
    # the mean of the run of four is three later pulses and the first
    assert (first + 3 * rest) / 4 == pytest.approx(0.8025e-12)


def test_out_slope_sign():
    rising = {"i_dn_na": 20.0, "i_dn_015_na": 19.9, "i_dn_025_na": 20.1}
    falling = {"i_up_na": 20.0, "i_up_015_na": 20.2, "i_up_025_na": 19.6}
    assert blocks.out_slope(rising, "dn") == pytest.approx(0.1)
    assert blocks.out_slope(falling, "up") == pytest.approx(-0.3)


def test_spectrum_garbled_or_short_fails():
    good = "\n".join(f"{10.0 ** (k / 10)} {1e-6}" for k in range(20))
    freq, density = blocks.read_spectrum(good)
    assert len(freq) == 20 and density[0] == 1e-6
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(good.replace("1e-06", "x", 1))
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum("1 1e-6\n2 1e-6\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum("\n".join(["10 1e-6", "5 1e-6"] * 6))


def test_check_log_catches_errors():
    blocks.check_log("Circuit: x\nok = 1\n", 0, "deck")
    with pytest.raises(blocks.BlockError):
        blocks.check_log("doAnalyses: TRAN:  Timestep too small\n", 0, "deck")
    with pytest.raises(blocks.BlockError):
        blocks.check_log("fine\n", 1, "deck")


def test_inl_of_a_straight_line_and_a_bump():
    loads = np.linspace(-5e-9, 10e-9, 16)
    assert inl_pct(loads, 1.01 * loads + 2e-11) == pytest.approx(0.0, abs=1e-9)
    bumped = loads.copy()
    bumped[8] += 75e-12
    # the least-squares line takes a little of the bump
    assert inl_pct(loads, bumped) == pytest.approx(0.5 * 15 / 16, rel=0.02)
    with pytest.raises(RunError):
        inl_pct(loads[:2], loads[:2])


def test_rms_and_worst():
    assert rms_pa([10.0, 12.0, 8.0, 10.0]) == pytest.approx(math.sqrt(8 / 3))
    with pytest.raises(RunError):
        rms_pa([3.0])
    assert worst({0.0: 12.0, 5e-9: 30.0}) == (5e-9, 30.0)
    assert worst({5e-9: 30.0, 0.0: 12.0}) == (5e-9, 30.0)
    with pytest.raises(RunError):
        worst({})


def test_white_noise_has_its_rms():
    params = Params.ideal()
    params.ff_noise_v = 1e-3
    samples = noise_sequence(params, 20000, seed=3)
    assert np.std(samples) == pytest.approx(1e-3, rel=0.03)


def test_shaped_noise_keeps_its_power():
    params = Params.ideal()
    # flat 1e-12 V2/Hz up to 1 MHz: 1 mV rms, most of it folded from above fs/2
    params.noise_freq_hz = (1.0, 1e6)
    params.noise_psd_v2_hz = (1e-12, 1e-12)
    samples = noise_sequence(params, 40000, seed=5)
    assert np.std(samples) == pytest.approx(1e-3, rel=0.05)
    assert sampled_psd(np.array([100.0]), params.period_s, *zip(*[(1.0, 1e-12), (1e6, 1e-12)]))[0] \
        == pytest.approx(1e-12 * 1e6 / 12.5e3, rel=0.01)


def test_flicker_noise_wanders():
    params = Params.ideal()
    params.noise_freq_hz = (0.01, 1e4)
    params.noise_psd_v2_hz = (1e-8, 1e-14)
    samples = noise_sequence(params, 2 ** 16, seed=9)
    means = samples.reshape(64, -1).mean(axis=1)
    # block means of 1/f noise spread far more than those of white noise of the same rms
    assert np.std(means) > 5 * np.std(samples) / np.sqrt(samples.size / 64)


def block_figures():
    """Figures of the six block runs, at typical-like values with steep out slopes."""
    sources = {"q_dn_pc": 0.790, "q_dn_run4_pc": 0.7915, "q_up_pc": 0.800, "q_up_run4_pc": 0.7985,
               "i_dn_na": 19.8, "i_dn_015_na": 19.6, "i_dn_025_na": 20.0,
               "i_up_na": 19.9, "i_up_015_na": 20.3, "i_up_025_na": 18.3}
    gain = {"q_up_cal_pc": 0.7960, "q_dn_cal_pc": 0.7930, "q_up_meas_pc": 0.8010,
            "q_dn_meas_pc": 0.7890, "vccal_lo": 0.181, "vccal_hi": 0.221}
    switches = {"ccal_pf": 20.0, "ccal_drift_pa": 5.0, "leak_ccal_pa": 2.0}
    stage = {"gain_db": 26.0, "pole_khz": 40.0, "offset_mv": 0.5}
    noise = {"noise_gain_db": 26.0}
    decision = {"ff_noise_uv": 500.0, "ff_offset_mv": 1.0, "ff_decide_us": 0.1}
    freq = np.logspace(-2, 8, 20)
    return sources, gain, switches, stage, noise, decision, (freq, np.full(20, 1e-7))


def test_build_params_takes_the_cell_scale_from_the_gain_testbench():
    params = blocks.build_params(*block_figures())
    leak_fc = 2.0e-12 * 40e-6
    # the cell's first pulse is the CE switch's charge less the leakage the model adds back
    assert params.q_up_first_c == pytest.approx(0.8010e-12 + leak_fc)
    assert params.q_dn_first_c == pytest.approx(0.7890e-12 - leak_fc)
    # the pattern dependence stays the sources testbench's: a run of four averages 0.7985
    assert params.q_up_next_c / params.q_up_first_c == pytest.approx((4 * 0.7985 - 0.8) / 3 / 0.8)


def test_calibration_charges_reproduce_the_gain_testbench():
    params = blocks.build_params(*block_figures())
    analog = Analog(params, noise=False)
    leak_c = params.leak_cal_a * params.period_s
    # the testbench's alternating pulses onto cal_cap, the pull-up from vccal_lo and the
    # pull-down from vccal_hi, with the leakage the model adds over each period
    up = analog.charge(UP, True, 0.181, True) + leak_c
    down = analog.charge(DOWN, True, 0.221, True) + leak_c
    assert up == pytest.approx(0.7960e-12, rel=1e-9)
    assert -down == pytest.approx(0.7930e-12, rel=1e-9)
    # the pull-up's steep slope is divided out: at out 0.2 V it would carry more
    assert params.up_cal_ratio * params.q_up_first_c > 0.7960e-12 + leak_c


@pytest.mark.parametrize("name", ["q_up_cal_pc", "q_dn_cal_pc", "q_up_meas_pc", "q_dn_meas_pc",
                                  "vccal_lo", "vccal_hi"])
def test_missing_gain_figure_fails(name):
    figures = block_figures()
    del figures[1][name]
    with pytest.raises(blocks.BlockError, match=name):
        blocks.build_params(*figures)


@pytest.mark.parametrize("name,value", [("q_up_cal_pc", float("nan")), ("q_dn_meas_pc", -0.79),
                                        ("vccal_lo", 0.25), ("vccal_hi", 0.0)])
def test_garbled_gain_figure_fails(name, value):
    figures = block_figures()
    figures[1][name] = value
    with pytest.raises(blocks.BlockError):
        blocks.build_params(*figures)
