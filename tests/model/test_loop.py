import math
import os

import numpy as np
import pytest

from jewelo_model import Analog, Params, Sequencer, load_params
from jewelo_model.run import (RunError, agreement_pct, err_pct, estimate_pct, run_loop,
                              window_estimates)

COUNT_A = 20e-9 / 256


@pytest.mark.parametrize("load_a", [-5e-9, 0.0, 2.5e-9, 5e-9, 10e-9])
def test_ideal_loop_returns_its_load(load_a):
    sequencer = run_loop(Params.ideal(), load_a, 3, noise=False)
    for window in sequencer.windows[:3]:
        assert abs(window.iest * 1e-12 - load_a) <= 20e-9 / window.length


def test_ideal_calibration_is_one():
    sequencer = run_loop(Params.ideal(), 0.0, 1, noise=False)
    calibration = sequencer.calibrations[0]
    assert abs(calibration.p0 - calibration.n0) <= 1
    assert calibration.kf == (calibration.p0 << 14) // calibration.n0


def test_pull_up_twice_as_strong_halves_the_estimate():
    params = Params.ideal()
    params.q_up_first_c *= 2
    params.q_up_next_c *= 2
    sequencer = run_loop(params, 8e-9, 1, noise=False)
    # IEST counts pull-up units as calibration saw them
    assert sequencer.windows[0].iest * 1e-12 == pytest.approx(4e-9, abs=2 * COUNT_A)
    assert estimate_pct(params, 8e-9, phases=4) == pytest.approx(-4e-9 / 15e-9 * 100, abs=1.5)


def test_pull_down_twice_as_strong_cancels_in_kf():
    params = Params.ideal()
    params.q_dn_first_c *= 2
    params.q_dn_next_c *= 2
    sequencer = run_loop(params, 8e-9, 1, noise=False)
    assert sequencer.calibrations[0].kf == pytest.approx(2 << 14, rel=0.02)
    assert sequencer.windows[0].iest * 1e-12 == pytest.approx(8e-9, abs=2 * COUNT_A)


def test_sign_of_the_load():
    up = run_loop(Params.ideal(), 6e-9, 1, noise=False).windows[0].iest
    down = run_loop(Params.ideal(), -3e-9, 1, noise=False).windows[0].iest
    assert up == pytest.approx(6000, abs=80)
    assert down == pytest.approx(-3000, abs=80)


def test_positive_load_raises_re_between_pulses():
    analog = Analog(Params.ideal(), load_a=10e-9, noise=False)
    analog.pulse_charge = 0.0
    before = analog.cell_v
    analog._half_step(False)
    assert analog.cell_v - before == pytest.approx(10e-9 * 20e-6 / 4e-9)


def test_pulse_starts_half_a_period_after_the_decision():
    params = Params.ideal()
    analog = Analog(params, cell_v=0.21, cap_v=0.2, noise=False)
    analog.sensed = 0.21
    before = analog.cell_v
    assert analog.step(False)
    # first half still carries the old up pulse, the second half the new down pulse
    assert analog.cell_v == pytest.approx(before, abs=1e-9)


def test_decision_compares_with_offset():
    params = Params.ideal()
    params.offset_v = 2e-3
    analog = Analog(params, noise=False)
    analog.sensed = 0.201
    assert analog.step(True) is False
    analog.sensed = 0.203
    assert analog.step(True) is True


def test_lag_follows_a_ramp():
    params = Params.ideal()
    params.pole_hz = 1.0 / (2 * math.pi * 10e-6)
    analog = Analog(params, cell_v=0.2, noise=False)
    analog.sensed = 0.2
    analog.pulse_charge = 0.0
    analog.load_a = 4e-9
    for _ in range(40):
        analog._half_step(False)
    # a ramp of slope s is followed at s*tau behind
    slope = 4e-9 / 4e-9
    assert analog.cell_v - analog.sensed == pytest.approx(slope * 10e-6, rel=1e-6)


def test_err_pct_and_agreement():
    assert err_pct(5150, 5e-9) == pytest.approx(1.0)
    assert err_pct(4850, 5e-9) == pytest.approx(-1.0)
    assert agreement_pct(0.4, -0.2) == pytest.approx(0.6)
    assert agreement_pct(-0.2, 0.4) == pytest.approx(0.6)


def test_run_that_never_ends_fails():
    params = Params.ideal()
    with pytest.raises(RunError):
        run_loop(params, 30e-9, 1, noise=False, max_periods=2000)


def test_seeded_noise_repeats():
    params = Params.ideal()
    params.ff_noise_v = 0.3e-3
    first = window_estimates(params, 0.0, 3, win_cycles=256, seed=7)
    again = window_estimates(params, 0.0, 3, win_cycles=256, seed=7)
    assert np.array_equal(first, again)


def test_sequencer_counts_match_decisions():
    params = Params.ideal()
    analog = Analog(params, load_a=3e-9, noise=False)
    sequencer = Sequencer(1, 300)
    decisions = []
    while sequencer.finished < 2:
        down = analog.step(sequencer.cal)
        sequencer.clock(not down, down)
        decisions.append(down)
    window = sequencer.windows[1]
    chunk = decisions[window.start:window.end]
    assert window.n == sum(chunk)
    assert window.p == len(chunk) - sum(chunk)
    assert 300 <= window.length <= 364


CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cases")


def test_recorded_typical_parameters():
    params = load_params(os.path.join(CASES, "params_typ.json"))
    assert 19.6 < params.q_up_next_c / params.period_s * 1e9 < 20.4
    # the transistor loop at +5 nA read +0.39% of span in the same run
    assert abs(estimate_pct(params, 5e-9, phases=4) - 0.39) < 1.0
    # calibration cancels the pull-down, so a 10% weaker pull-down leaves the estimate alone
    params.q_dn_first_c *= 0.9
    params.q_dn_next_c *= 0.9
    assert abs(estimate_pct(params, 5e-9, phases=4) - 0.39) < 1.0
