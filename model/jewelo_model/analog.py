"""The analog half of the loop, stepped one clock period at a time.

Each period starts at a CLK rise. The comparator decides on the input stage's output,
a first-order lag of the node it senses (the cell's RE, or cal_cap during calibration),
plus its offset and noise. The retimed pulse of that decision starts half a period
later, at the CLK fall, and lasts one period, so the first half of every period still
carries the previous pulse. cal switches at the CLK rise, with the logic's clock.
Pulses onto cal_cap carry the calibration's own unit charges, which differ a little from
those onto the cell.
"""
import math

from .noise import noise_sequence

DOWN = True
UP = False


class Analog:
    def __init__(self, params, load_a=0.0, seed=1, cell_v=None, cap_v=None,
                 drift_while_open=False, noise=True, noise_periods=4096):
        # noise_periods should cover the whole run: flicker is shaped over one sequence
        self.p = params
        self.load_a = load_a
        self.drift_while_open = drift_while_open
        self.cell_v = params.vref_v if cell_v is None else cell_v
        self.cap_v = params.vref_v if cap_v is None else cap_v
        self.sensed = self.cap_v
        self.half = 0.5 * params.period_s
        self.tau = 1.0 / (2.0 * math.pi * params.pole_hz)
        self.decay = math.exp(-self.half / self.tau)
        # decisions that come later than the CLK fall slip by whole periods
        self.slip = max(0, math.ceil(params.decide_s / params.period_s - 0.5))
        self.queue = [UP] * self.slip
        self.pulse = UP
        self.pulse_charge = params.q_up_next_c
        self.fall_v = self.mean_v = None
        self.use_noise = noise
        self.seed = seed
        self.noise_periods = noise_periods
        self.noise = []
        self.noise_index = 0
        self.periods = 0

    def charge(self, down, first, v, cal):
        """Charge of one pulse onto the node it drives, which stands at v when it starts.

        The out slope is taken half way up the pulse's own ramp. On cal_cap that ramp is
        about 40 mV, and at slow the slope taken at its start put the pull-up 3.5% high."""
        p = self.p
        if down:
            q = -(p.q_dn_first_c if first else p.q_dn_next_c)
            slope, ratio = p.dn_slope_per_v, p.dn_cal_ratio
        else:
            q = p.q_up_first_c if first else p.q_up_next_c
            slope, ratio = p.up_slope_per_v, p.up_cal_ratio
        middle = v + 0.5 * q / (p.ccal_f if cal else p.cdl_f)
        return q * (ratio if cal else 1.0) * (1.0 + slope * (middle - p.vref_v))

    def _noise(self):
        if not self.use_noise:
            return 0.0
        if self.noise_index >= len(self.noise):
            self.noise = noise_sequence(self.p, self.noise_periods, self.seed + self.periods)
            self.noise_index = 0
        value = self.noise[self.noise_index]
        self.noise_index += 1
        return value

    def _half_step(self, cal):
        """Half a period of the running pulse on the connected node; the lag follows it."""
        p = self.p
        current = self.pulse_charge / p.period_s
        if cal:
            current += p.leak_cal_a
            start = self.cap_v
            self.cap_v += current * self.half / p.ccal_f
            end = self.cap_v
            if self.drift_while_open:
                self.cell_v += self.load_a * self.half / p.cdl_f
        else:
            current += p.leak_cell_a
            start = self.cell_v
            self.cell_v += (current + self.load_a) * self.half / p.cdl_f
            end = self.cell_v
        # first-order lag of a ramp from start to end
        slope_tau = (end - start) / self.half * self.tau
        self.sensed = end - slope_tau + (self.sensed - start + slope_tau) * self.decay

    def node_v(self, cal):
        return self.cap_v if cal else self.cell_v

    def step(self, cal):
        """One period from a CLK rise; returns the decision (DOWN or UP) that the logic
        samples at the next rise. fall_v and mean_v keep the driven node at the CLK fall
        and its mean over the period."""
        start = self.node_v(cal)
        decision = self.sensed + self._noise() > self.p.vref_v + self.p.offset_v
        self.queue.append(decision)
        self._half_step(cal)
        applied = self.queue.pop(0)
        self.fall_v = self.node_v(cal)
        self.pulse_charge = self.charge(applied, applied != self.pulse, self.fall_v, cal)
        self.pulse = applied
        self._half_step(cal)
        # the node moves in straight lines between the rise, the fall and the next rise
        self.mean_v = 0.25 * (start + 2.0 * self.fall_v + self.node_v(cal))
        self.periods += 1
        return applied
