"""cocotb bench of jewelo_logic on the loop model's decisions, checked against the model's Sequencer."""
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
from jewelo_model import DOWN, UP, Analog, Params, Sequencer
from jewelo_model.logic import CAL_COUNT

PERIOD_US = 40
RESET_CYCLES = 4
OUTPUTS = ("cal", "kf", "nf", "iest", "p_count", "n_count", "valid", "cal_busy", "fault")
RESET_VALUES = {name: 1 if name == "cal" else 0 for name in OUTPUTS}
KF_ONE = 1 << 14
KF_FAULT = 0xFFFF
UNIT_PA = 20000
MIN_WINDOW = 128
MARKER_MARGIN = 64
MAX_WINDOW = 0x1FFFF
VALID_DELAY = 17
CAL_TIMEOUT = 64
CELL_TIMEOUT = 4096
# cycles allowed for lock, calibration and the first marker, beyond the windows themselves
START_CYCLES = 6000

RECORDS = []


def signed(value, bits):
    return value - (1 << bits) if value >> (bits - 1) else value


def window_limits(win_cycles):
    target = max(win_cycles, MIN_WINDOW)
    return target, min(target + MARKER_MARGIN, MAX_WINDOW)


def saturates(window):
    """The divider gives up at once on a quotient beyond 16 bits, so VALID follows the
    window's end by one period instead of VALID_DELAY."""
    numerator = (abs(window.nf) * UNIT_PA) >> 14
    return numerator >> 16 >= window.length


def shown(value):
    return "x" if value is None else str(value)


class AlwaysDown:
    """A comparator stuck high: every decision is a down, on either load."""

    def step(self, cal):
        return DOWN


class OneSignAfterStart:
    """Two ups and two downs in turn until the calibration count starts, then one sign only.
    The cell, once connected, is the loop model."""

    def __init__(self, down, analog):
        self.down = down
        self.analog = analog
        self.bench = None
        self.index = 0

    def step(self, cal):
        if not cal:
            return self.analog.step(False)
        reference = self.bench.reference
        if reference is not None and reference.state == CAL_COUNT:
            return self.down
        self.index += 1
        return DOWN if (self.index // 2) % 2 else UP


class Bench:
    def __init__(self, dut, name, source, cal_sel=1, win_cycles=256, expect_pa=None,
                 counts=2, cal_fault=False):
        self.dut = dut
        self.name = name
        self.source = source
        self.cal_sel = cal_sel
        self.win_cycles = win_cycles
        self.expect_pa = expect_pa
        self.counts = counts
        self.cal_fault = cal_fault
        self.estimate_rule = self.load_rule if expect_pa is not None else None
        self.handles = [getattr(dut, name) for name in OUTPUTS]
        self.falling = FallingEdge(dut.clk_h)
        self.clock = None
        self.reference = None
        self.reference_cal = True
        self.down = UP
        self.driven = None
        self.cycle = 0
        self.windows = 0
        self.failures = 0
        self.misses = []
        self.trace_cycles = 0
        self.trace_first = None
        self.reset_problem = None
        self.releases = 0
        self.calibrations = 0
        self.calibration = None
        self.largest_count = 0
        self.connect_hook = None

    def log(self, text):
        self.dut._log.info("%s: %s", self.name, text)

    def miss(self, text):
        self.failures += 1
        self.misses.append(f"{self.name}: {text}")
        self.dut._log.error("%s: %s", self.name, text)

    def read(self):
        values = {}
        for name, handle in zip(OUTPUTS, self.handles):
            try:
                values[name] = int(handle.value)
            except ValueError:
                values[name] = None
        return values

    def drive(self, down):
        if down != self.driven:
            self.dut.dn_h.value = Immediate(int(down))
            self.dut.dp_h.value = Immediate(int(not down))
            self.driven = down

    # reset
    async def start(self):
        self.dut.rst_n.value = Immediate(0)
        self.dut.cal_sel.value = Immediate(self.cal_sel)
        self.dut.win_cycles.value = Immediate(self.win_cycles)
        self.drive(self.down)
        # Set clk_h before the clock starts, so that its first change from x is not taken
        # for a falling edge.
        self.dut.clk_h.value = Immediate(0)
        self.clock = Clock(self.dut.clk_h, PERIOD_US, unit="us", impl="gpi")
        self.clock.start(start_high=False)
        for _ in range(RESET_CYCLES):
            await self.step()
        self.release()

    def release(self):
        if self.reset_problem is not None:
            self.miss(f"outputs while reset was held: {self.reset_problem}")
        self.reset_problem = None
        self.dut.rst_n.value = Immediate(1)
        self.reference = Sequencer(cal_sel=self.cal_sel, win_cycles=self.win_cycles)
        self.reference_cal = True
        self.cycle = 0
        self.releases += 1

    async def hold_reset(self, offset_us, cycles):
        """Asserts rst_n offset_us after a falling edge, between the clock edges, and
        releases it at a falling edge `cycles` periods later."""
        await Timer(offset_us, unit="us")
        self.dut.rst_n.value = Immediate(0)
        self.reference = None
        self.log(f"reset asserted {offset_us} us after a falling edge")
        for _ in range(cycles):
            await self.step()
        self.release()

    def check_reset(self, values):
        wrong = [f"{name} {shown(values[name])}" for name in OUTPUTS
                 if values[name] != RESET_VALUES[name]]
        if wrong and self.reset_problem is None:
            self.reset_problem = ", ".join(wrong)

    # one clock period, from a falling edge to the next
    async def step(self):
        await self.falling
        values = self.read()
        if self.reference is None:
            self.check_reset(values)
        else:
            self.reference.clock(self.down == UP, self.down == DOWN)
            self.cycle += 1
            self.compare(values)
        self.down = self.source.step(values["cal"] != 0)
        self.drive(self.down)

    async def run(self, windows, cycles=None):
        _, limit = window_limits(self.win_cycles)
        if cycles is None:
            cycles = START_CYCLES + windows * (limit + VALID_DELAY)
        wanted = self.windows + windows
        for _ in range(cycles):
            if self.windows >= wanted:
                return
            await self.step()
        if self.windows < wanted:
            self.miss(f"{windows - (wanted - self.windows)} of {windows} windows in {cycles} cycles")

    async def run_cycles(self, cycles):
        for _ in range(cycles):
            await self.step()

    # checks
    def compare(self, values):
        reference = self.reference
        expected = {name: int(getattr(reference, name)) for name in OUTPUTS}
        if values != expected:
            self.trace_cycles += 1
            if self.trace_first is None:
                self.trace_first = f"cycle {self.cycle} after release: " + ", ".join(
                    f"{name} {shown(values[name])} against {expected[name]}"
                    for name in OUTPUTS if values[name] != expected[name])
        if self.reference_cal and not reference.cal:
            self.check_calibration(values)
        self.reference_cal = reference.cal
        if values["valid"] or reference.valid:
            self.check_window(values)

    def check_calibration(self, values):
        self.calibrations += 1
        reference = self.reference
        p0, n0, kf = values["p_count"], values["n_count"], values["kf"]
        problems = []
        if values["cal"] != 0 or values["cal_busy"] != 0:
            problems.append(f"cal {shown(values['cal'])} and cal_busy {shown(values['cal_busy'])}"
                            " after the reference connected the cell")
        if self.cal_fault:
            if values["fault"] != 1:
                problems.append(f"fault {shown(values['fault'])}, expected 1")
            if kf != KF_FAULT:
                problems.append(f"kf {shown(kf)}, expected 0xFFFF")
        else:
            if values["fault"] != 0:
                problems.append(f"fault {shown(values['fault'])}, expected 0")
            if p0 is None or n0 is None or kf is None or n0 == 0:
                problems.append(f"p0 {shown(p0)}, n0 {shown(n0)}, kf {shown(kf)} unusable")
            else:
                expected_kf = min((p0 << 14) // n0, KF_FAULT)
                if kf != expected_kf:
                    problems.append(f"kf {kf}, p0/n0 rounded down is {expected_kf}")
                span = MIN_WINDOW << self.cal_sel
                if not span <= p0 + n0 <= span + MARKER_MARGIN:
                    problems.append(f"p0 + n0 is {p0 + n0}, outside {span} to {span + MARKER_MARGIN}")
            last = reference.calibrations[-1] if reference.calibrations else None
            if last is None:
                problems.append("no calibration in the reference")
            elif (last.p0, last.n0, last.kf) != (p0, n0, kf):
                problems.append(f"reference p0 {last.p0}, n0 {last.n0}, kf {last.kf}")
        self.calibration = (p0, n0, kf)
        self.log(f"calibration ends at cycle {self.cycle}: p0 {shown(p0)}, n0 {shown(n0)}, "
                 f"kf {shown(kf)}, fault {shown(values['fault'])}")
        if problems:
            self.miss("calibration: " + "; ".join(problems))
        if self.connect_hook is not None:
            self.connect_hook(self)

    def check_window(self, values):
        self.windows += 1
        reference = self.reference
        problems = []
        if not values["valid"]:
            problems.append(f"valid {shown(values['valid'])} where the reference gives VALID")
        if not reference.valid:
            problems.append("VALID that the reference does not give")
        for name in ("p_count", "n_count", "nf", "iest"):
            if values[name] != getattr(reference, name):
                problems.append(f"{name} {shown(values[name])} against {getattr(reference, name)}")
        window = reference.windows[-1] if reference.valid and reference.windows else None
        if window is not None:
            delay = 1 if saturates(window) else VALID_DELAY
            if reference.edge - window.end != delay:
                problems.append(f"VALID {reference.edge - window.end} periods after the window, "
                                f"expected {delay}")
            self.log(f"window {self.windows}: M {window.length}, p {window.p}, n {window.n}, "
                     f"nf {window.nf / KF_ONE:.4f}, iest {window.iest} pA")

        # the logic's own window, whether or not the reference agrees
        p, n, iest = values["p_count"], values["n_count"], values["iest"]
        if values["valid"] == 1 and None not in (p, n, iest):
            self.largest_count = max(self.largest_count, p, n)
            target, limit = window_limits(self.win_cycles)
            if not target <= p + n <= limit:
                problems.append(f"length {p + n} outside {target} to {limit}")
            if self.estimate_rule is not None and p + n > 0:
                problem = self.estimate_rule(p + n, n, signed(iest, 16))
                if problem:
                    problems.append(problem)
        if problems:
            self.miss(f"window {self.windows}: " + "; ".join(problems))

    def load_rule(self, length, n, iest):
        allowed = self.counts * UNIT_PA / length + 1
        if abs(iest - self.expect_pa) > allowed:
            return f"iest {iest} pA, load {self.expect_pa:.0f} pA, allowed {allowed:.1f} pA"
        return None

    def finish(self):
        self.clock.stop()
        if self.trace_cycles:
            self.miss(f"outputs left the reference on {self.trace_cycles} cycles, "
                      f"first at {self.trace_first}")
        if self.calibrations < self.releases:
            self.miss(f"{self.calibrations} calibration ends after {self.releases} reset releases")
        RECORDS.append({"case": self.name, "windows": self.windows,
                        "failures": self.failures, "misses": self.misses})
        self.log(f"{self.windows} windows, {self.failures} failures")


def ideal_loop(load_na, **options):
    return Analog(Params.ideal(), load_a=load_na * 1e-9, noise=False, **options)


async def loop_case(dut, name, load_na, win_cycles, windows, **options):
    bench = Bench(dut, name, ideal_loop(load_na, **options), win_cycles=win_cycles,
                  expect_pa=load_na * 1000.0)
    await bench.start()
    await bench.run(windows)
    return bench


@cocotb.test()
@cocotb.parametrize(load_na=[-5, 0, 5, 10])
async def windows_256(dut, load_na):
    bench = await loop_case(dut, f"windows_256/load_na={load_na}", load_na, 256, 10)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(load_na=[-5, 10])
async def windows_2500(dut, load_na):
    bench = await loop_case(dut, f"windows_2500/load_na={load_na}", load_na, 2500, 3)
    bench.finish()


# At 15 nA one of the two counts passes 65535, so bit 16 of the counts is used.
@cocotb.test()
@cocotb.parametrize(load_na=[15, -15])
async def windows_75000(dut, load_na):
    bench = await loop_case(dut, f"windows_75000/load_na={load_na}", load_na, 75000, 2)
    if bench.largest_count <= 0xFFFF:
        bench.miss(f"largest count {bench.largest_count} leaves bit 16 unused")
    bench.finish()


# The cell is left floating under its load while the loop calibrates on cal_cap.
@cocotb.test()
@cocotb.parametrize(load_na=[10, -5])
async def drifted_cell(dut, load_na):
    analog = ideal_loop(load_na, drift_while_open=True)
    bench = Bench(dut, f"drifted_cell/load_na={load_na}", analog, expect_pa=load_na * 1000.0)
    drift_mv = []
    bench.connect_hook = lambda _: drift_mv.append((analog.cell_v - analog.p.vref_v) * 1e3)
    await bench.start()
    await bench.run(10)
    if not drift_mv or abs(drift_mv[0]) < 10.0:
        bench.miss(f"RE moved {drift_mv} mV while open, not tens of mV")
    else:
        bench.log(f"RE {drift_mv[0]:+.1f} mV from VREF when the cell was connected")
    if bench.read()["fault"] != 0:
        bench.miss("fault set: the cell did not lock")
    bench.finish()


# Reset in the middle of a window, and while the divider works on a window that has just ended.
@cocotb.test()
@cocotb.parametrize(point=["mid_window", "divider_busy"])
async def reset_in_window(dut, point):
    bench = Bench(dut, f"reset_in_window/point={point}", ideal_loop(5), expect_pa=5000.0)
    await bench.start()
    await bench.run(3)
    if point == "mid_window":
        await bench.run_cycles(128 - VALID_DELAY)
    else:
        closed = len(bench.reference.windows)
        for _ in range(window_limits(bench.win_cycles)[1]):
            if len(bench.reference.windows) > closed:
                break
            await bench.step()
        else:
            bench.miss("no window end before the reset")
        await bench.run_cycles(5)
    await bench.hold_reset(offset_us=7, cycles=6)
    await bench.run(4)
    bench.finish()


@cocotb.test()
async def never_locks(dut):
    bench = Bench(dut, "never_locks", AlwaysDown(), cal_fault=True)
    await bench.start()
    await bench.run(3, cycles=CAL_TIMEOUT + CELL_TIMEOUT + 4 * (256 + MARKER_MARGIN + VALID_DELAY))
    values = bench.read()
    if values["fault"] != 1 or values["kf"] != KF_FAULT:
        bench.miss(f"fault {shown(values['fault'])}, kf {shown(values['kf'])} at the end")
    bench.finish()


# A load beyond the pull-down unit: calibration is good, the cell never locks.
@cocotb.test()
async def cell_never_locks(dut):
    bench = Bench(dut, "cell_never_locks", ideal_loop(30), expect_pa=UNIT_PA, counts=0)
    await bench.start()
    await bench.run(3, cycles=START_CYCLES + CELL_TIMEOUT + 3 * (256 + MARKER_MARGIN + VALID_DELAY))
    values = bench.read()
    if bench.calibration is None or values["fault"] != 1 or values["kf"] != bench.calibration[2]:
        bench.miss(f"fault {shown(values['fault'])}, kf {shown(values['kf'])} at the end, "
                   f"calibration {bench.calibration}")
    bench.finish()


@cocotb.test()
@cocotb.parametrize(sign=["down", "up"])
async def zero_count(dut, sign):
    stream = OneSignAfterStart(sign == "down", ideal_loop(0))
    bench = Bench(dut, f"zero_count/sign={sign}", stream, cal_fault=True)
    stream.bench = bench
    await bench.start()
    await bench.run(3)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(win_cycles=[0, 1, 100, 127])
async def short_window(dut, win_cycles):
    bench = await loop_case(dut, f"short_window/win_cycles={win_cycles}", 5, win_cycles, 4)
    bench.finish()


# Pull-up 1% strong. The start phase of the limit cycle on cal_cap is set by its voltage
# at the start of the run, VREF plus k/9 of one pull-down step (0.8 pC on 20 pF), k = 0..8;
# the loop keeps running through the reset periods, as it does in the circuit.
@cocotb.test()
@cocotb.parametrize(phase=list(range(9)))
async def calibration_phase(dut, phase):
    params = Params.ideal()
    params.q_up_first_c *= 1.01
    params.q_up_next_c *= 1.01
    step_v = params.q_dn_next_c / params.ccal_f
    analog = Analog(params, load_a=0.0, cap_v=params.vref_v + phase * step_v / 9, noise=False)
    bench = Bench(dut, f"calibration_phase/phase={phase}", analog)

    def zero_load_rule(length, n, iest):
        if bench.calibration is None or None in bench.calibration or bench.calibration[1] == 0:
            return f"no usable calibration for the zero-load bound: {bench.calibration}"
        _, n0, kf = bench.calibration
        counts = n * (kf / KF_ONE) / n0 + 1
        allowed = counts * UNIT_PA / length + 1
        if abs(iest) > allowed:
            return f"iest {iest} pA at zero load, allowed {allowed:.1f} pA ({counts:.2f} counts)"
        return None

    bench.estimate_rule = zero_load_rule
    await bench.start()
    await bench.run(4)
    bench.finish()


@cocotb.test()
async def totals(dut):
    path = os.environ["LOGIC_BENCH_TALLY"]
    with open(path, "w") as handle:
        json.dump(RECORDS, handle, indent=1)
        handle.write("\n")
