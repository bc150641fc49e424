import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_post  # noqa: E402

# +5 nA with Kf = 136/128 = 1.0625 over a window that ended on a marker after
# 259 periods (n = 146, p = 113): Nf = 42.125, IEST = 42.125*20000/259 =
# 3252.9 pA, read by the logic as 3252
GOOD = """\
iload_na = 5
win_cycles = 256
sim_periods = 560
Total analysis time (seconds) = 392
p0 = 136
n0 = 128
kf = 1.062500
fault = 0
p_count = 113
n_count = 146
nf = 42.125000
iest_pa = 3252
win_length = 259
fault = 0
t_ws = 1.2e-02
t_we = 2.236e-02
period_s = 4e-05
fall_phase_s = 3.137e-07
"""


def run(text):
    return loop_post.errors(loop_post.read_figures(text))


def window(p, n, kf=Fraction(17, 16)):
    """Log lines of a consistent window, IEST rounded toward zero as the logic does."""
    nf = kf * n - p
    iest = int(nf * 20000 / (p + n))
    return (GOOD.replace("p_count = 113", f"p_count = {p}")
                .replace("n_count = 146", f"n_count = {n}")
                .replace("nf = 42.125000", f"nf = {float(nf):.6f}")
                .replace("iest_pa = 3252", f"iest_pa = {iest}")
                .replace("win_length = 259", f"win_length = {p + n}")
                .replace("t_we = 2.236e-02", f"t_we = {0.012 + (p + n) * 40e-6:.6e}"))


def test_known_window():
    result = run(GOOD)
    # the logic's own IEST, not nf*20/M = 3.25290 nA
    assert result["estimate_na"] == pytest.approx(3.252, abs=1e-9)
    assert result["err_pct"] == pytest.approx(100 * (3.252 - 5) / 15, abs=1e-9)
    assert result["raw_err_pct"] == pytest.approx(100 * (33 * 20 / 259 - 5) / 15, abs=1e-9)
    assert result["core_s_per_period"] == pytest.approx(0.7, abs=1e-12)


def test_sign_of_load():
    # a negative load must not read as a positive one
    result = run(GOOD.replace("iload_na = 5", "iload_na = -5"))
    assert result["err_pct"] == pytest.approx(100 * (3.252 + 5) / 15, abs=1e-9)


def test_negative_window():
    # Kf = 1, p = 161, n = 98: Nf = -63, -4864.86 pA, read as -4864
    text = window(161, 98, Fraction(1)).replace("p0 = 136", "p0 = 128")
    text = text.replace("kf = 1.062500", "kf = 1.000000").replace("iload_na = 5", "iload_na = -5")
    assert "iest_pa = -4864" in text
    result = run(text)
    assert result["estimate_na"] == pytest.approx(-4.864, abs=1e-9)
    assert result["raw_err_pct"] == pytest.approx(100 * (-63 * 20 / 259 + 5) / 15, abs=1e-9)
    # rounded away from zero
    with pytest.raises(loop_post.LogError):
        run(text.replace("iest_pa = -4864", "iest_pa = -4865"))


@pytest.mark.parametrize("iest", ["6504", "-3252", "3253", "3251", "0"])
def test_iest_must_be_nf_over_length(iest):
    with pytest.raises(loop_post.LogError):
        run(GOOD.replace("iest_pa = 3252", f"iest_pa = {iest}"))


def test_swapped_counts_fail():
    text = GOOD.replace("p_count = 113", "p_count = 146").replace("n_count = 146", "n_count = 113")
    with pytest.raises(loop_post.LogError):
        run(text)


def test_nf_must_match_counts():
    with pytest.raises(loop_post.LogError):
        run(GOOD.replace("nf = 42.125000", "nf = 84.250000"))


def test_kf_must_be_p0_over_n0():
    text = GOOD.replace("p0 = 136", "p0 = 128").replace("n0 = 128", "n0 = 136")
    with pytest.raises(loop_post.LogError):
        run(text)


def test_length_must_equal_counts():
    # IEST agrees with a length of 260 (3240.4 pA), but p + n is 259
    text = GOOD.replace("win_length = 259", "win_length = 260").replace("iest_pa = 3252", "iest_pa = 3240")
    with pytest.raises(loop_post.LogError):
        run(text)


@pytest.mark.parametrize("p, n, good", [
    (112, 144, True),    # ends on a marker at exactly 256
    (140, 180, True),    # 256 + 64, the margin
    (140, 181, False),   # one past the margin
    (112, 143, False),   # shorter than requested
])
def test_length_within_margin(p, n, good):
    text = window(p, n)
    if good:
        assert run(text)["estimate_na"] == pytest.approx(
            int((Fraction(17, 16) * n - p) * 20000 / (p + n)) / 1000, abs=1e-9)
    else:
        with pytest.raises(loop_post.LogError):
            run(text)


def test_too_few_periods_simulated():
    with pytest.raises(loop_post.LogError):
        run(GOOD.replace("sim_periods = 560", "sim_periods = 0.0224"))


@pytest.mark.parametrize("name", loop_post.NAMES)
def test_missing_line_fails(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(loop_post.LogError):
        loop_post.read_figures(text)


def test_missing_analysis_time_fails():
    with pytest.raises(loop_post.LogError):
        loop_post.read_figures(GOOD.replace("Total analysis time (seconds) = 392\n", ""))


def test_repeated_line():
    # the same value twice is fine (fault is printed with both groups)
    assert run(GOOD + "iest_pa = 3252\n")["estimate_na"] == pytest.approx(3.252, abs=1e-9)
    with pytest.raises(loop_post.LogError):
        loop_post.read_figures(GOOD + "iest_pa = 3253\n")


@pytest.mark.parametrize("old, new", [
    ("n_count = 146", "n_count = 1x4"),
    ("iest_pa = 3252", "iest_pa = nan"),
    ("win_length = 259", "win_length = 259.5"),
    ("kf = 1.062500", "kf = 1.0625.0"),
])
def test_garbled_value_fails(old, new):
    with pytest.raises(loop_post.LogError):
        loop_post.read_figures(GOOD.replace(old, new))


def test_fault_fails():
    with pytest.raises(loop_post.LogError):
        run(GOOD.replace("fault = 0", "fault = 1"))


def test_window_must_last_its_decisions():
    # 259 decisions in 262 periods: clk_h crossed the threshold twice on some edges
    with pytest.raises(loop_post.LogError):
        run(GOOD.replace("t_we = 2.236e-02", "t_we = 2.248e-02"))


PERIOD = 40e-6
FALL = 0.3137e-6


def triangle(periods, low=0.199, high=0.201, spike=0.0):
    """RE moving between low and high, turning at each CLK fall, with an optional
    3 ns spike at every CLK rise as the sense amplifier's kickback."""
    times, values = [], []
    for k in range(periods):
        fall = FALL + k * PERIOD
        start, end = (low, high) if k % 2 == 0 else (high, low)
        for step in range(40):
            time = fall + step * 1e-6
            value = start + (end - start) * step / 40
            times.append(time)
            values.append(value)
            if step == 20 and spike:
                times += [time + 1e-9, time + 2e-9, time + 4e-9]
                values += [value, value + spike, value]
    return times, values


def test_band_known_answer():
    times, values = triangle(40)
    result = loop_post.band(times, values, FALL + 5.5 * PERIOD, FALL + 30.5 * PERIOD, PERIOD, FALL)
    # the extremes lie at the falls, each sampled 0.5 us early: 2 mV less 2 x 0.025 mV
    assert result["ripple_mv"] == pytest.approx(1.95, abs=1e-6)
    assert result["band_samples"] == 26
    # just before the falls after the window's edges: k = 6 ends a falling period, k = 31 a rising one
    assert result["re_start_mv"] == pytest.approx(199.025, abs=1e-6)
    assert result["re_end_mv"] == pytest.approx(200.975, abs=1e-6)
    assert result["ripple_raw_mv"] == pytest.approx(2.0, abs=1e-6)


def test_band_is_blind_to_kickback():
    times, values = triangle(40, spike=0.003)
    result = loop_post.band(times, values, FALL + 5.5 * PERIOD, FALL + 30.5 * PERIOD, PERIOD, FALL)
    assert result["ripple_mv"] == pytest.approx(1.95, abs=1e-6)
    # a spike of 3 mV from mid-band reaches 203 mV against the band's low of 199 mV
    assert result["ripple_raw_mv"] == pytest.approx(4.0, abs=1e-6)


def test_band_half_as_wide():
    times, values = triangle(40, low=0.1995, high=0.2005)
    result = loop_post.band(times, values, FALL + 5.5 * PERIOD, FALL + 30.5 * PERIOD, PERIOD, FALL)
    assert result["ripple_mv"] == pytest.approx(0.975, abs=1e-6)


def test_band_edges_swapped_fail():
    times, values = triangle(40)
    with pytest.raises(loop_post.LogError):
        loop_post.band(times, values, FALL + 30.5 * PERIOD, FALL + 5.5 * PERIOD, PERIOD, FALL)


def test_band_outside_waveform_fails():
    times, values = triangle(10)
    with pytest.raises(loop_post.LogError):
        loop_post.band(times, values, FALL + 5.5 * PERIOD, FALL + 30.5 * PERIOD, PERIOD, FALL)


@pytest.mark.parametrize("text", ["", "1e-6 0.2\n", "1e-6 0.2\n2e-6 0.2x\n", "2e-6 0.2\n1e-6 0.2\n",
                                  "1e-6 0.2\n2e-6 nan\n", "1e-6 0.2 0.3\n2e-6 0.2 0.3\n"])
def test_garbled_waveform_fails(text):
    with pytest.raises(loop_post.LogError):
        loop_post.read_wave(text)


def test_command_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice chatter\n" + GOOD)
    times, values = triangle(600)
    (tmp_path / loop_post.WAVE_FILE).write_text(
        "".join(f" {time:.10e}  {value:.10e}\n" for time, value in zip(times, values)))
    out = subprocess.run([sys.executable, loop_post.__file__, str(log)], capture_output=True, text=True)
    assert out.returncode == 0
    assert "estimate_na = 3.2520" in out.stdout
    assert "err_pct = -11.6533" in out.stdout
    assert "ripple_mv = 1.9500" in out.stdout
    bad = tmp_path / "bad.log"
    bad.write_text(GOOD.replace("iest_pa = 3252", "iest_pa = 3x52"))
    for path in (bad, tmp_path / "none.log"):
        failed = subprocess.run([sys.executable, loop_post.__file__, str(path)],
                                capture_output=True, text=True)
        assert failed.returncode != 0
