"""Cycle model of jewelo_logic: the same registers, updated once a clk_h rising edge."""
from dataclasses import dataclass, field

CAL_LOCK, CAL_ARM, CAL_COUNT, CAL_DIVIDE, CELL_LOCK, CELL_ARM, MEASURE = range(7)

CAL_LOCK_LIMIT = 64
CELL_LOCK_LIMIT = 4096
MARKER_MARGIN = 64
MIN_WINDOW = 128
MAX_WINDOW = 0x1FFFF
KF_ONE = 1 << 14
IEST_SCALE = 20000
DIVIDE_CLOCKS = 17

MASK13 = (1 << 13) - 1
MASK17 = (1 << 17) - 1
MASK36 = (1 << 36) - 1


def signed36(value):
    value &= MASK36
    return value - (1 << 36) if value >> 35 else value


def divide(numerator, divisor):
    """The divider's result: a 16-bit quotient, or 0xFFFF with overflow when it can't fit."""
    if numerator >> 16 >= divisor:
        return 0xFFFF, True
    return numerator // divisor, False


class Lock:
    """Lock rule: skip two decisions, see both signs, then eight more periods."""

    def __init__(self):
        self.restart()

    def restart(self):
        self.decisions = 0
        self.seen_up = False
        self.seen_down = False
        self.settle = 0
        self.done = False

    def outputs(self, limit):
        both = self.seen_up and self.seen_down
        locked = not self.done and both and self.settle == 7
        timeout = not self.done and not locked and ((self.decisions + 1) & MASK13) >= limit
        return locked, timeout

    def clock(self, restart, up, down, locked, timeout):
        if restart:
            self.restart()
            return
        if self.done:
            return
        both = self.seen_up and self.seen_down
        old_decisions = self.decisions
        self.decisions = (self.decisions + 1) & MASK13
        if old_decisions >= 2:
            self.seen_up |= up
            self.seen_down |= down
        if both:
            self.settle = (self.settle + 1) & 0xF
        if locked or timeout:
            self.done = True


@dataclass
class Window:
    """One measurement window as the logic closes it."""
    start: int
    end: int
    p: int
    n: int
    nf: int
    iest: int = None

    @property
    def length(self):
        return self.p + self.n


@dataclass
class Calibration:
    p0: int
    n0: int
    kf: int = None
    end: int = 0


class Sequencer:
    """jewelo_logic at the clock level. Call clock(up, down) for each clk_h rise after reset."""

    def __init__(self, cal_sel=1, win_cycles=256):
        self.cal_sel = cal_sel & 3
        self.win_cycles = win_cycles & MASK17
        self.lock = Lock()
        self.state = CAL_LOCK
        self.cal = True
        self.cal_busy = False
        self.fault = False
        self.kf = 0
        self.nf = 0
        self.iest = 0
        self.p_count = 0
        self.n_count = 0
        self.valid = False
        self.cycles = 0
        self.p_total = 0
        self.n_total = 0
        self.nf_total = 0
        self.window_target = MIN_WINDOW
        self.previous_up = False
        self.iest_negative = False
        # divider
        self.divide_left = 0
        self.divide_done = False
        self.quotient = 0
        self.overflow = False
        self.divisor_held = 0
        self._pending = None
        # history
        self.edge = 0
        self.calibrations = []
        self.windows = []
        self._open_window = None
        self.finished = 0

    @property
    def measuring(self):
        return self.state == MEASURE

    def clock(self, up, down):
        up, down = bool(up), bool(down)
        self.edge += 1
        state = self.state

        # combinational
        marker = down and not up and self.previous_up
        cycles_next = (self.cycles + 1) & MASK17
        p_next = (self.p_total + up) & MASK17
        n_next = (self.n_total + down) & MASK17
        nf_next = (self.nf_total + (self.kf if down else 0) - (KF_ONE if up else 0)) & MASK36
        cal_window = 128 << self.cal_sel
        win_clamped = max(self.win_cycles, MIN_WINDOW)
        limit = CAL_LOCK_LIMIT if state == CAL_LOCK else CELL_LOCK_LIMIT
        locked, lock_timeout = self.lock.outputs(limit)

        cal_stop = state == CAL_COUNT and marker and cycles_next >= cal_window
        cal_give_up = ((state == CAL_ARM and not marker and cycles_next >= MARKER_MARGIN)
                       or (state == CAL_COUNT and not cal_stop
                           and cycles_next >= cal_window + MARKER_MARGIN)
                       or (state == CAL_LOCK and lock_timeout))
        cal_usable = p_next != 0 and n_next != 0

        window_start = state == CELL_ARM and (marker or cycles_next >= MARKER_MARGIN)
        window_limit = min(self.window_target + MARKER_MARGIN, MAX_WINDOW)
        window_end = state == MEASURE and ((marker and cycles_next >= self.window_target)
                                           or cycles_next >= window_limit)

        divide_start = (cal_stop and cal_usable) or window_end
        nf_signed = signed36(nf_next)
        numerator = ((abs(nf_signed) * IEST_SCALE) >> 14) & MASK36 if state == MEASURE \
            else (p_next << 14)
        divisor = cycles_next if state == MEASURE else n_next
        divide_done = self.divide_done
        iest_magnitude = 0x7FFF if (self.overflow or self.quotient >> 15) else self.quotient
        lock_restart = ((state == CAL_DIVIDE and divide_done) or cal_give_up
                        or (cal_stop and not cal_usable))

        # registers
        self.lock.clock(lock_restart, up, down, locked, lock_timeout)
        self._clock_divider(divide_start, numerator, divisor)
        self.previous_up = up and not down
        self.valid = False

        if state == CAL_LOCK:
            self.cal_busy = True
            self.cycles = 0
            if locked:
                self.state = CAL_ARM
        elif state == CAL_ARM:
            self.cycles = cycles_next
            self.p_total = 0
            self.n_total = 0
            if marker:
                self.state = CAL_COUNT
                self.cycles = 0
        elif state == CAL_COUNT:
            self.cycles = cycles_next
            self.p_total = p_next
            self.n_total = n_next
            if cal_stop:
                self.p_count = p_next
                self.n_count = n_next
                self.calibrations.append(Calibration(p_next, n_next, end=self.edge))
            if cal_stop and cal_usable:
                self.state = CAL_DIVIDE
        elif state == CAL_DIVIDE:
            if divide_done:
                self.kf = self.quotient
                self.calibrations[-1].kf = self.quotient
                self.cal = False
                self.cal_busy = False
                self.state = CELL_LOCK
        elif state == CELL_LOCK:
            self.cycles = 0
            self.p_total = 0
            self.n_total = 0
            self.nf_total = 0
            if locked or lock_timeout:
                self.state = CELL_ARM
            if lock_timeout:
                self.fault = True
        elif state == CELL_ARM:
            self.cycles = cycles_next
            if window_start:
                self.state = MEASURE
                self.cycles = 0
                self.window_target = win_clamped
                self._open_window = self.edge
        elif state == MEASURE:
            if window_end:
                self.p_count = p_next
                self.n_count = n_next
                self.nf = nf_next
                self.iest_negative = bool(nf_next >> 35)
                self.cycles = 0
                self.p_total = 0
                self.n_total = 0
                self.nf_total = 0
                self.window_target = win_clamped
                self.windows.append(Window(self._open_window, self.edge, p_next, n_next,
                                           nf_signed))
                self._open_window = self.edge
            else:
                self.cycles = cycles_next
                self.p_total = p_next
                self.n_total = n_next
                self.nf_total = nf_next
            if divide_done:
                self.iest = ((-iest_magnitude) & 0xFFFF) if self.iest_negative else iest_magnitude
                self.valid = True
                if self.windows and self.windows[-1].iest is None:
                    self.windows[-1].iest = self.iest_signed
                    self.finished += 1

        # calibration abandoned: KF held at its largest value
        if cal_give_up or (cal_stop and not cal_usable):
            self.fault = True
            self.kf = 0xFFFF
            self.cal = False
            self.cal_busy = False
            self.state = CELL_LOCK

    def _clock_divider(self, start, numerator, divisor):
        self.divide_done = False
        if start:
            self.divisor_held = divisor
            self.quotient, self.overflow = divide(numerator, divisor)
            self.divide_left = 0 if self.overflow else 16
            self.divide_done = self.overflow
        elif self.divide_left:
            self.divide_left -= 1
            self.divide_done = self.divide_left == 0

    @property
    def window_open_since(self):
        """Clock edge at which the running window started, or None before the first."""
        return self._open_window

    @property
    def iest_signed(self):
        return self.iest - 0x10000 if self.iest >> 15 else self.iest

    @property
    def nf_signed(self):
        return signed36(self.nf)
