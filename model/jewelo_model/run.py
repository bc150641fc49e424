"""Runs of the model loop and the figures that the model bench prints."""
import math

import numpy as np

from .analog import DOWN, UP, Analog
from .logic import CAL_LOCK_LIMIT, Sequencer

SPAN_A = 15e-9
WE_V = 0.4
RESET_PERIODS = 4
PHASES = 16
INL_LOADS_A = tuple(np.linspace(-5e-9, 10e-9, 16))
NOISE_LOADS_A = (-5e-9, 0.0, 5e-9, 10e-9)


class RunError(Exception):
    pass


def start_voltages(params, phase):
    """Cell and cal_cap start points for a limit-cycle phase in [0, 1): the cell within one
    unit step of VREF, cal_cap within one of its 40 mV steps, on an interleaved order so
    that the two phases are not tied."""
    step_cell = params.q_up_next_c / params.cdl_f
    step_cap = params.q_up_next_c / params.ccal_f
    cap_phase = (phase * 7.0) % 1.0
    return (params.vref_v + (phase - 0.5) * step_cell,
            params.vref_v + params.offset_v + (cap_phase - 0.5) * step_cap)


def _clock(analog, sequencer, record):
    down = analog.step(sequencer.cal)
    if record is not None:
        record.append((analog.fall_v, analog.mean_v))
    sequencer.clock(not down, down)


def run_loop(params, load_a, windows, cal_sel=1, win_cycles=256, seed=1, phase=0.5,
             noise=True, drift_while_open=False, max_periods=None, record=None):
    """Reset, calibration, then `windows` measurement windows; returns the Sequencer.

    record, if given, gets the driven node at the CLK fall and its mean for every period
    after reset, so that record[k] is the period that ends at clock edge k + 1."""
    cell_v, cap_v = start_voltages(params, phase)
    expected = RESET_PERIODS + 64 + (128 << cal_sel) + 200 + windows * (max(win_cycles, 128) + 64)
    limit = max_periods or expected + 4096
    analog = Analog(params, load_a=load_a, seed=seed, cell_v=cell_v, cap_v=cap_v,
                    drift_while_open=drift_while_open, noise=noise, noise_periods=limit)
    sequencer = Sequencer(cal_sel=cal_sel, win_cycles=win_cycles)

    # the loop runs on cal_cap while reset is held
    for _ in range(RESET_PERIODS):
        analog.step(True)

    while analog.periods < limit:
        _clock(analog, sequencer, record)
        if sequencer.finished >= windows:
            return sequencer
    raise RunError(f"{windows} windows did not finish within {limit} periods "
                   f"(load {load_a * 1e9:g} nA, fault {sequencer.fault})")


def run_for(params, load_a, periods, cell_v, cap_v, record):
    """The noiseless loop from reset for `periods` periods in all, reset included, with the
    sign-off windows; returns the Sequencer wherever it got to."""
    analog = Analog(params, load_a=load_a, cell_v=cell_v, cap_v=cap_v, noise=False)
    sequencer = Sequencer(cal_sel=1, win_cycles=256)
    for _ in range(RESET_PERIODS):
        analog.step(True)
    while analog.periods < periods:
        _clock(analog, sequencer, record)
    return sequencer


def err_pct(iest_pa, load_a):
    return (iest_pa * 1e-12 - load_a) / SPAN_A * 100.0


def estimate_pct(params, load_a, phases=PHASES):
    """Mean error of the first 256-cycle window over the start phases, noiseless like
    the transistor runs, which have no noise either."""
    errors = []
    for index in range(phases):
        sequencer = run_loop(params, load_a, 1, phase=(index + 0.5) / phases, noise=False)
        errors.append(err_pct(sequencer.windows[0].iest, load_a))
    return float(np.mean(errors))


def window_re(record, start, end):
    """WE minus mean RE over the periods from clock edge `start` to `end`, and RE's band at
    the CLK falls from the first in the window to the first after it, as the loop bench
    samples it, both in mV."""
    if not 0 <= start < end < len(record):
        raise RunError(f"no record of a window from edge {start} to {end}")
    falls = [fall for fall, _ in record[start:end + 1]]
    means = [mean for _, mean in record[start:end]]
    return {"we_re_mv": 1000.0 * (WE_V - float(np.mean(means))),
            "ripple_mv": 1000.0 * (max(falls) - min(falls))}


def farthest(values, centre):
    """The value farthest from centre, keeping its sign."""
    if not len(values):
        raise RunError("no values to pick from")
    return max(values, key=lambda value: abs(value - centre))


def stand_in(params, load_a, phases=PHASES):
    """The loop bench's figures of the first 256-cycle window, noiseless like the transistor
    runs, each the worst of the start phases: estimate error, WE minus mean RE, RE band."""
    errors, holds, bands = [], [], []
    for index in range(phases):
        record = []
        sequencer = run_loop(params, load_a, 1, phase=(index + 0.5) / phases, noise=False,
                             record=record)
        window = sequencer.windows[0]
        errors.append(err_pct(window.iest, load_a))
        figures = window_re(record, window.start, window.end)
        holds.append(figures["we_re_mv"])
        bands.append(figures["ripple_mv"])
    return {"err_pct": farthest(errors, 0.0),
            "we_re_mv": farthest(holds, 1000.0 * (WE_V - params.vref_v)),
            "ripple_mv": max(bands)}


def lock_cycles(params, cap_v, limit=CAL_LOCK_LIMIT):
    """Periods from reset release until the loop on cal_cap first turns, with cal_cap at cap_v
    and its pulse running towards VREF, counted as the start-up bench counts them: release
    comes a quarter period before a CLK rise, and a turn shows at the CLK fall after it."""
    analog = Analog(params, cap_v=cap_v, noise=False)
    heading = DOWN if cap_v > params.vref_v else UP
    analog.pulse = heading
    analog.pulse_charge = analog.charge(heading, False, cap_v, True)
    analog.queue = [heading] * analog.slip
    for period in range(1, limit + 1):
        if analog.step(True) != heading:
            return period
    raise RunError(f"the loop on cal_cap did not turn within {limit} periods from {cap_v:g} V")


def agreement_pct(model_pct, transistor_pct):
    return abs(model_pct - transistor_pct)


def window_estimates(params, load_a, windows, win_cycles=2500, seed=1, noise=True):
    """IEST of `windows` back-to-back windows after the first, in pA."""
    sequencer = run_loop(params, load_a, windows + 1, win_cycles=win_cycles, seed=seed,
                         noise=noise)
    return np.array([window.iest for window in sequencer.windows[1:windows + 1]], float)


def inl_pct(loads_a, estimates_a):
    """Largest distance of the estimates from their least-squares line, in % of span."""
    loads_a = np.asarray(loads_a, float)
    estimates_a = np.asarray(estimates_a, float)
    if len(loads_a) != len(estimates_a) or len(loads_a) < 3:
        raise RunError("INL needs three loads or more, each with its estimate")
    slope, intercept = np.polyfit(loads_a, estimates_a, 1)
    residual = estimates_a - (slope * loads_a + intercept)
    return float(np.max(np.abs(residual)) / SPAN_A * 100.0)


def model_inl(params, windows=8, seed=1):
    estimates = [window_estimates(params, load, windows, seed=seed + index).mean() * 1e-12
                 for index, load in enumerate(INL_LOADS_A)]
    return inl_pct(INL_LOADS_A, estimates), estimates


def rms_pa(estimates_pa):
    """Spread of the window estimates about their mean."""
    estimates_pa = np.asarray(estimates_pa, float)
    if len(estimates_pa) < 2:
        raise RunError("noise needs two windows or more")
    return float(np.std(estimates_pa, ddof=1))


def worst(figures):
    """The largest figure and its key, from a {key: figure} table."""
    if not figures:
        raise RunError("no figures to pick from")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def model_noise(params, windows=300, win_cycles=2500, loads_a=NOISE_LOADS_A, seed=1):
    """Input-referred noise at each load, rms over `windows` windows, in pA."""
    return {load: rms_pa(window_estimates(params, load, windows, win_cycles, seed=seed + index))
            for index, load in enumerate(loads_a)}
