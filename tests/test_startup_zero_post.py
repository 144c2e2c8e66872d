import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

POST = pathlib.Path(__file__).resolve().parent.parent / "benches" / "post" / "startup_zero.py"
VDD = 2.5
TAU = 0.1e-6


def write_record(folder, time, icco, vcc):
    rows = [f"{t:.9e} {i:.9e} {t:.9e} {v:.9e}" for t, i, v in zip(time, icco, vcc)]
    (folder / "startup_zero_tran.txt").write_text("\n".join(rows) + "\n")


def run_post(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def exponential_start(final_ma=15.0):
    time = np.linspace(0, 4e-6, 4001)
    # the supply source delivers current, so ngspice gives it a negative sign
    icco = -1e-3 * final_ma * (1 - np.exp(-time / TAU))
    return time, icco, np.full_like(time, VDD)


# known answers

def test_exponential_start_settles_at_tau_ln20(tmp_path):
    write_record(tmp_path, *exponential_start())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["zero_iq_settled_ma"] == pytest.approx(15.0, rel=1e-3)
    assert found["zero_startup_us"] == pytest.approx(1e6 * TAU * math.log(20), abs=0.005)


def test_bias_that_never_starts_takes_the_whole_record(tmp_path):
    time, icco, vcc = exponential_start(final_ma=0.006)
    write_record(tmp_path, time, icco, vcc)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["zero_iq_settled_ma"] == pytest.approx(0.006, rel=1e-3)
    assert found["zero_startup_us"] == pytest.approx(4.0)
    assert "never started" in result.stdout


def test_partial_bias_is_no_start(tmp_path):
    time, icco, vcc = exponential_start(final_ma=0.75)
    write_record(tmp_path, time, icco, vcc)
    found = figures(run_post(tmp_path).stdout)
    assert found["zero_startup_us"] == pytest.approx(4.0)


def test_swapped_current_sign_reads_as_no_start(tmp_path):
    time, icco, vcc = exponential_start()
    write_record(tmp_path, time, -icco, vcc)
    found = figures(run_post(tmp_path).stdout)
    assert found["zero_iq_settled_ma"] == pytest.approx(-15.0, rel=1e-3)
    assert found["zero_startup_us"] == pytest.approx(4.0)


def test_late_step_is_timed_at_the_step(tmp_path):
    time, icco, vcc = exponential_start()
    icco = np.where(time < 1.5e-6, 0.0, -15e-3)
    write_record(tmp_path, time, icco, vcc)
    found = figures(run_post(tmp_path).stdout)
    assert found["zero_startup_us"] == pytest.approx(1.5, abs=0.002)


# refused records

def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "zero_startup_us" not in result.stdout


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path, *exponential_start())
    record = tmp_path / "startup_zero_tran.txt"
    lines = record.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "zero_startup_us" not in result.stdout


def test_supply_off_its_static_value_fails(tmp_path):
    write_record(tmp_path, *exponential_start())
    result = run_post(tmp_path, vdd=2.375)
    assert result.returncode != 0
    assert "not at its static" in result.stderr


def test_short_record_fails(tmp_path):
    time, icco, vcc = exponential_start()
    keep = time <= 0.8e-6
    write_record(tmp_path, time[keep], icco[keep], vcc[keep])
    assert run_post(tmp_path).returncode != 0


def test_record_starting_late_fails(tmp_path):
    time, icco, vcc = exponential_start()
    write_record(tmp_path, time + 10e-9, icco, vcc)
    assert run_post(tmp_path).returncode != 0
