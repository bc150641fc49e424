"""Runs of the model loop and the figures that the model bench prints."""
import math

import numpy as np

from .analog import Analog
from .logic import Sequencer

SPAN_A = 15e-9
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


def run_loop(params, load_a, windows, cal_sel=1, win_cycles=256, seed=1, phase=0.5,
             noise=True, drift_while_open=False, max_periods=None):
    """Reset, calibration, then `windows` measurement windows; returns the Sequencer."""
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
        down = analog.step(sequencer.cal)
        sequencer.clock(not down, down)
        if sequencer.finished >= windows:
            return sequencer
    raise RunError(f"{windows} windows did not finish within {limit} periods "
                   f"(load {load_a * 1e9:g} nA, fault {sequencer.fault})")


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
