import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_post  # noqa: E402

# +5 nA over 256 cycles with Kf = 1.0625 (n = 144, p = 112): Nf = 41, 3.203 nA
GOOD = """\
iload_na = 5
win_cycles = 256
sim_periods = 612.5
Total analysis time (seconds) = 306.25
p0 = 120
n0 = 128
kf = 1.062500
p_count = 112
n_count = 144
nf = 41.000000
fault = 0
"""


def test_known_window():
    result = loop_post.errors(loop_post.read_figures(GOOD))
    assert result["estimate_na"] == pytest.approx(41 * 20 / 256)
    assert result["err_pct"] == pytest.approx(100 * (41 * 20 / 256 - 5) / 15)
    assert result["raw_err_pct"] == pytest.approx(100 * (32 * 20 / 256 - 5) / 15)
    assert result["core_s_per_period"] == pytest.approx(0.5)


def test_missing_analysis_time_fails():
    text = GOOD.replace("Total analysis time (seconds) = 306.25\n", "")
    with pytest.raises(loop_post.LogError):
        loop_post.read_figures(text)


def test_sign_of_load():
    # a negative load must not read as a positive one
    text = GOOD.replace("iload_na = 5", "iload_na = -5")
    result = loop_post.errors(loop_post.read_figures(text))
    assert result["err_pct"] == pytest.approx(100 * (41 * 20 / 256 + 5) / 15)


def test_swapped_counts_fail():
    text = GOOD.replace("p_count = 112", "p_count = 144").replace("n_count = 144", "n_count = 112")
    with pytest.raises(loop_post.LogError):
        loop_post.errors(loop_post.read_figures(text))


def test_nf_must_match_counts():
    text = GOOD.replace("nf = 41.000000", "nf = 82.000000")
    with pytest.raises(loop_post.LogError):
        loop_post.errors(loop_post.read_figures(text))


@pytest.mark.parametrize("name", loop_post.NAMES)
def test_missing_line_fails(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(loop_post.LogError):
        loop_post.read_figures(text)


def test_garbled_value_fails():
    with pytest.raises(loop_post.LogError):
        loop_post.read_figures(GOOD.replace("n_count = 144", "n_count = 1x4"))


def test_fault_fails():
    with pytest.raises(loop_post.LogError):
        loop_post.errors(loop_post.read_figures(GOOD.replace("fault = 0", "fault = 1")))


def test_command_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice chatter\n" + GOOD)
    out = subprocess.run([sys.executable, loop_post.__file__, str(log)], capture_output=True, text=True)
    assert out.returncode == 0
    assert "err_pct = -11.9792" in out.stdout
    missing = subprocess.run([sys.executable, loop_post.__file__, str(tmp_path / "none.log")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
