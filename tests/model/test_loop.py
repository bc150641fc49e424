import math
import os

import numpy as np
import pytest

from jewelo_model import DOWN, UP, Analog, Params, Sequencer, load_params
from jewelo_model.run import (RunError, agreement_pct, err_pct, estimate_pct, farthest,
                              lock_cycles, run_for, run_loop, stand_in, window_estimates,
                              window_re)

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
    # the transistor loop at +5 nA read +0.39% of span on the same cells in run "CI 2026-12-23"
    assert abs(estimate_pct(params, 5e-9, phases=4) - 0.39) < 1.0
    # calibration cancels the pull-down, so a 10% weaker pull-down leaves the estimate alone
    params.q_dn_first_c *= 0.9
    params.q_dn_next_c *= 0.9
    assert abs(estimate_pct(params, 5e-9, phases=4) - 0.39) < 1.0


@pytest.mark.parametrize("ratio,load_a", [("up", 5e-9), ("up", -5e-9), ("dn", 5e-9), ("dn", -5e-9)])
def test_calibration_charge_moves_the_estimate(ratio, load_a):
    # Kf = p0/n0 takes the ratio of the charges onto cal_cap, so a calibration that sees a
    # unit 2% off misreads every down count of the window by that much
    params = Params.ideal()
    setattr(params, f"{ratio}_cal_ratio", 1.02)
    down_share = (1 + load_a / 20e-9) / 2
    kf_error = 1 / 1.02 - 1 if ratio == "up" else 0.02
    expected = kf_error * down_share * 20e-9 / 15e-9 * 100
    moved = estimate_pct(params, load_a) - estimate_pct(Params.ideal(), load_a)
    assert moved == pytest.approx(expected, abs=0.2)


def test_calibration_charge_leaves_the_cell_alone():
    params = Params.ideal()
    params.up_cal_ratio = 1.05
    analog = Analog(params, noise=False)
    assert analog.charge(UP, True, 0.2, False) == pytest.approx(0.8e-12)
    assert analog.charge(UP, True, 0.2 - 0.02, True) == pytest.approx(1.05 * 0.8e-12)


def test_out_slope_is_taken_half_way_up_the_pulse():
    params = Params.ideal()
    params.up_slope_per_v = 0.5
    params.dn_slope_per_v = -0.25
    analog = Analog(params, noise=False)
    # on cal_cap a 0.8 pC pulse ramps 20 pF by 40 mV, so from 0.18 V its middle is 0.2 V
    assert analog.charge(UP, False, 0.18, True) == pytest.approx(0.8e-12)
    assert analog.charge(UP, False, 0.2, True) == pytest.approx(0.8e-12 * 1.01)
    assert analog.charge(DOWN, False, 0.22, True) == pytest.approx(-0.8e-12)
    assert analog.charge(DOWN, False, 0.2, True) == pytest.approx(-0.8e-12 * 1.005)


def test_period_record_of_a_turn():
    analog = Analog(Params.ideal(), cell_v=0.2005, noise=False)
    analog.sensed = 0.2005
    # the running up pulse adds 0.1 mV in each half, the down pulse from the fall takes it back
    assert analog.step(False) is DOWN
    assert analog.fall_v == pytest.approx(0.2006)
    assert analog.mean_v == pytest.approx((0.2005 + 2 * 0.2006 + 0.2005) / 4)


def test_window_re_of_a_known_record():
    # RE at the falls 0.2, 0.2002, 0.2, 0.1998 V; period means 0.2001, 0.2001, 0.1999
    record = [(0.3, 0.3), (0.2, 0.2001), (0.2002, 0.2001), (0.2, 0.1999), (0.1998, 0.3)]
    figures = window_re(record, 1, 4)
    assert figures["ripple_mv"] == pytest.approx(0.4)
    assert figures["we_re_mv"] == pytest.approx(1000 * (0.4 - 0.60010 / 3))
    with pytest.raises(RunError):
        window_re(record, 1, 5)
    with pytest.raises(RunError):
        window_re(record, 3, 3)


def test_farthest_in_both_orders():
    assert farthest([199.0, 201.5], 200.0) == 201.5
    assert farthest([201.5, 199.0], 200.0) == 201.5
    assert farthest([-0.3, 0.2], 0.0) == -0.3
    assert farthest([0.2, -0.3], 0.0) == -0.3
    with pytest.raises(RunError):
        farthest([], 0.0)


def test_stand_in_band_follows_the_unit_step():
    ideal = stand_in(Params.ideal(), 0.0, phases=4)
    # one unit step is 0.8 pC on 4 nF, 0.2 mV, and the limit cycle spans two or three
    assert ideal["ripple_mv"] in (pytest.approx(0.4), pytest.approx(0.6))
    assert ideal["err_pct"] == pytest.approx(0.0, abs=0.6)
    assert abs(ideal["we_re_mv"] - 200.0) <= 0.2
    params = Params.ideal()
    params.cdl_f *= 2
    assert stand_in(params, 0.0, phases=4)["ripple_mv"] == pytest.approx(ideal["ripple_mv"] / 2)


def test_stand_in_holds_re_above_the_offset():
    params = Params.ideal()
    params.offset_v = 3e-3
    assert stand_in(params, 5e-9, phases=4)["we_re_mv"] == pytest.approx(197.0, abs=0.3)


def test_lock_cycles_from_either_side():
    # from 10 mV, 40 mV steps on cal_cap cross 0.2 V at the sixth CLK rise, which turns the
    # pulse at the fall after it
    assert lock_cycles(Params.ideal(), 0.01) == 6
    assert lock_cycles(Params.ideal(), 0.39) == 6
    params = Params.ideal()
    params.ccal_f *= 2
    assert lock_cycles(params, 0.01) == 11
    with pytest.raises(RunError):
        lock_cycles(Params.ideal(), 0.01, limit=3)


def test_run_for_stops_where_it_is_told():
    record = []
    sequencer = run_for(Params.ideal(), 5e-9, 200, 0.2, 0.2, record)
    assert len(record) == 196
    assert not sequencer.windows
    assert sequencer.calibrations == []
