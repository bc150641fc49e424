import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__)))), "model"))
import standin_check  # noqa: E402
from standin_check import CheckError  # noqa: E402
from jewelo_model import ParameterError, Params  # noqa: E402

PERIOD = 40e-6
PHASE = 0.3137e-6
RELEASE = 4.25 * PERIOD + PHASE

# a stopped slow run: calibrated, window started, then "timestep too small"
LOG = """\
Initial Transient Solution
--------------------------
Node                                   Voltage
----                                   -------
vdda                                         0
xpot.xcore.ccal                       0.170537
xpot.xcore.out                       0.0663652

p0 = 131
n0 = 130
kf = 1.007690
fault = 0
doAnalyses: TRAN:  Timestep too small; time = 0.0207806, timestep = 1.25e-18: cause unrecorded.
sim_periods = 5.1951507776e+02
iload_set           =  5.000000e-09
iload_na = 5.0000000000e+00
win_cycles = 2.5600000000e+02
t_ws                =  1.238143e-02
period_s = 4.0000000000e-05
fall_phase_s = 3.1370000000e-07
"""


def test_read_run_of_a_stopped_run():
    values = standin_check.read_run(LOG)
    assert values["p0"] == 131 and values["n0"] == 130
    assert values["t_ws"] == pytest.approx(12.38143e-3)
    assert values["ccal_start_v"] == pytest.approx(0.170537)
    assert "t_we" not in values
    before_calibration = LOG.replace("p0 = 131\n", "").replace("n0 = 130\n", "")
    assert "p0" not in standin_check.read_run(before_calibration)


@pytest.mark.parametrize("old,new", [
    ("p0 = 131", "p0 = 13l"),
    ("p0 = 131", "p0 = 131.5"),
    ("period_s = 4.0000000000e-05\n", ""),
    ("xpot.xcore.ccal                       0.170537\n", ""),
    ("xpot.xcore.ccal                       0.170537", "xpot.xcore.ccal   x"),
    ("fault = 0\n", "fault = 0\np0 = 130\n"),
    ("iload_na = 5.0000000000e+00", "iload_na = nan"),
])
def test_read_run_refuses_a_garbled_log(old, new):
    with pytest.raises(CheckError):
        standin_check.read_run(LOG.replace(old, new, 1))


def test_mean_between_of_a_triangle():
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 0.0]
    assert standin_check.mean_between(times, values, 0.0, 4.0) == pytest.approx(0.5)
    assert standin_check.mean_between(times, values, 0.5, 1.5) == pytest.approx(0.75)
    with pytest.raises(CheckError):
        standin_check.mean_between(times, values, 3.0, 4.5)


def test_last_fall_needs_its_sample():
    stop = PHASE + 10 * PERIOD - 0.5e-6
    assert standin_check.last_fall(stop + 1e-9, PERIOD, PHASE) == 10
    assert standin_check.last_fall(stop - 1e-9, PERIOD, PHASE) == 9


def limit_cycle(start, stop, swing=0.2e-3):
    """RE turning at each CLK fall, 0.2 V plus and minus half the swing on alternate falls."""
    times, values = [], []
    k = 0
    while PHASE + k * PERIOD <= stop:
        times.append(PHASE + k * PERIOD)
        values.append(0.2 + (0.5 if k % 2 else -0.5) * swing)
        k += 1
    return [start] + times, [0.2 - 0.5 * swing] + values


def test_transistor_window_over_the_periods_reached():
    t_ws = RELEASE + 305 * PERIOD
    stop = t_ws + 20.4 * PERIOD
    times, levels = limit_cycle(0.0, stop)
    values = {"t_ws": t_ws, "period_s": PERIOD, "fall_phase_s": PHASE}
    window = standin_check.transistor_window(times, levels, values)
    assert window["ripple_mv"] == pytest.approx(0.2 * (1 - 2 * 0.5e-6 / PERIOD), rel=1e-6)
    assert window["we_re_mv"] == pytest.approx(200.0, abs=0.02)
    assert window["periods"] == 19
    assert window["after_release"] == pytest.approx(305.0)
    # a run that stopped before its window reached a second fall has no band
    values["t_ws"] = stop - 0.8 * PERIOD
    assert standin_check.transistor_window(times, levels, values) is None
    del values["t_ws"]
    assert standin_check.transistor_window(times, levels, values) is None


def write_run(folder, log=LOG, wave=True, stop=20.78e-3):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if wave:
        times, levels = limit_cycle(0.0, stop)
        (folder / "re_wave.txt").write_text(
            "".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(times, levels)))


def test_check_of_a_run_folder(tmp_path, capsys):
    write_run(tmp_path / "loop" / "slow_iload_5n")
    write_run(tmp_path / "loop" / "typ_iload_5n", log="garbled")
    params = tmp_path / "model" / "slow" / "params.json"
    params.parent.mkdir(parents=True)
    Params.ideal().save(params)
    assert standin_check.main([str(tmp_path)]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| +5 nA")]
    cells = [cell.strip() for cell in row[0].strip("|").split("|")]
    assert cells[1] == "stopped at 20.76 ms"
    # the ideal model calibrates to p0 = n0 and alternates with a band of one or two steps
    p0_model = int(cells[3].split(",")[1])
    n0_model = int(cells[4].split(",")[1])
    assert cells[3].startswith("131,") and abs(p0_model - n0_model) <= 1
    assert cells[2].split(",")[0] == cells[2].split(",")[1].strip()
    band_model = float(cells[6].split(",")[1])
    assert 0.15 < band_model < 0.65


def test_check_fails_without_a_waveform_or_parameters(tmp_path):
    write_run(tmp_path / "loop" / "slow_iload_5n", wave=False)
    params = tmp_path / "model" / "slow" / "params.json"
    params.parent.mkdir(parents=True)
    Params.ideal().save(params)
    with pytest.raises(OSError):
        standin_check.main([str(tmp_path)])
    (tmp_path / "loop" / "slow_iload_5n").rename(tmp_path / "loop" / "old")
    write_run(tmp_path / "loop" / "slow_iload_5n")
    params.write_text('{"period_s": 4e-5')
    with pytest.raises(ParameterError, match="not JSON"):
        standin_check.main([str(tmp_path)])
    with pytest.raises(CheckError):
        standin_check.main([str(tmp_path / "none")])
