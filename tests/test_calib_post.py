import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

POST = pathlib.Path(__file__).resolve().parent.parent / "benches" / "post" / "calib.py"
VDD = 2.5
VDDD = 1.2
CLOCK = 100e-9
FIRST_EDGE = 0.175e-6
TAU = 50e-9
RESET_MA = 15.0
SEARCH_MA = 20.0
FINAL_MA = 16.2


def record(release=1e-6, release_level=None, reset_step_ma=0.0):
    """A calib record: the reset current settles with TAU, the search runs seven edges after release and
    the final code holds FINAL_MA. reset_step_ma is added over the last half cycle before release."""
    time = 1e-9 * np.arange(round((release + 1.7e-6) / 1e-9))
    phase = (time - FIRST_EDGE) % CLOCK
    clock = np.where((time >= FIRST_EDGE) & (phase < CLOCK / 2), VDDD, 0.0)
    # RST_N steps between the samples at and after the release, as the deck's 0.2 ns edge does
    reset = np.where(time > release + 0.25e-9, VDDD, 0.0)
    after = FIRST_EDGE + CLOCK * np.arange(40)
    after = after[after > release]
    done_at = after[6] + 5e-9
    done = np.where(time > done_at, VDDD, 0.0)
    code = np.where(time > done_at, 17, 16)
    iq = RESET_MA * (1 - np.exp(-time / TAU))
    iq = np.where((time > release - CLOCK / 2) & (time <= release + 0.25e-9), iq + reset_step_ma, iq)
    iq = np.where(time > release + 0.25e-9, SEARCH_MA, iq)
    iq = np.where(time > done_at, FINAL_MA, iq)
    columns = {
        "vcc": VDD * np.minimum(time / 0.1e-6, 1.0), "clk": clock, "rst": reset, "done": done,
        **{f"c{bit}": VDDD * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)},
        "icc": np.full_like(time, -5e-3), "icco": -1e-3 * iq, "iddd": np.full_like(time, -0.1e-3),
        "release": np.full_like(time, release) if release_level is None else release_level(time),
    }
    return time, columns


def settling_mean(start, stop):
    moments = np.linspace(start, stop, 1001)
    return np.mean(RESET_MA * (1 - np.exp(-moments / TAU)))


def write_record(folder, time, columns, leave_out=()):
    names = [name for name in columns if name not in leave_out]
    rows = [" ".join(f"{t:.10e} {columns[name][k]:.10e}" for name in names) for k, t in enumerate(time)]
    (folder / "calib_tran.txt").write_text("\n".join(rows) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDDD),
                       SIGNOFF_TCLK="100n")
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# known answers

@pytest.mark.parametrize("release", [1e-6, 1.4e-6])
def test_windows_follow_the_release_of_the_record(tmp_path, release):
    write_record(tmp_path, *record(release))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["iq_precal_pct"] == pytest.approx(100 * (RESET_MA / 16 - 1), abs=1e-3)
    assert found["iq_error_pct"] == pytest.approx(100 * (FINAL_MA / 16 - 1), abs=1e-3)
    drift = settling_mean(release - CLOCK, release) / settling_mean(release - 6 * CLOCK, release - 5 * CLOCK) - 1
    assert found["iq_reset_drift_pct"] == pytest.approx(100 * drift, abs=1e-3)
    assert found["cal_cycles"] == 7
    assert found["final_code"] == 17
    # supply at 90% at 0.09 us, current within 5% at TAU ln 20
    assert found["startup_us"] == pytest.approx(1e6 * (TAU * np.log(20) - 0.09e-6), abs=0.002)


def test_reset_window_is_the_cycle_before_release(tmp_path):
    write_record(tmp_path, *record(1e-6, reset_step_ma=2.0))
    found = figures(run_post(tmp_path).stdout)
    # the step covers half of the window, the early window none of it
    assert found["iq_reset_ma"] == pytest.approx(RESET_MA + 1.0, abs=0.05)
    assert found["iq_reset_drift_pct"] == pytest.approx(100 / RESET_MA, abs=0.05)


# missing or garbled release

def test_missing_release_column_fails(tmp_path):
    write_record(tmp_path, *record(), leave_out=("release",))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_release_that_moves_fails(tmp_path):
    write_record(tmp_path, *record(release_level=lambda time: np.where(time < 2e-6, 1e-6, 1.1e-6)))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "RELEASE reads" in result.stderr


def test_release_outside_the_run_fails(tmp_path):
    write_record(tmp_path, *record(release_level=lambda time: np.full_like(time, -1e-6)))
    assert run_post(tmp_path).returncode != 0


def test_release_against_reset_edge_fails(tmp_path):
    # the release time of the older deck against a record released at 1 us
    write_record(tmp_path, *record(release_level=lambda time: np.full_like(time, 2.2e-6)))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "RST_N rises" in result.stderr


def test_release_in_microseconds_fails(tmp_path):
    write_record(tmp_path, *record(release_level=lambda time: np.full_like(time, 1.0)))
    assert run_post(tmp_path).returncode != 0


def test_release_that_is_not_a_number_fails(tmp_path):
    time, columns = record()
    write_record(tmp_path, time, columns)
    text = (tmp_path / "calib_tran.txt").read_text().splitlines()
    text[5] = text[5].rsplit(" ", 1)[0] + " 1.0e-06x"
    (tmp_path / "calib_tran.txt").write_text("\n".join(text) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_clock_edge_at_the_release_fails(tmp_path):
    # released 2 ns after a rising edge
    write_record(tmp_path, *record(release=0.977e-6))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "clock edge" in result.stderr
