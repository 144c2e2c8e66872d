import importlib.util
import pathlib

import numpy as np
import pytest

POST = pathlib.Path(__file__).resolve().parent.parent / "benches" / "post" / "pcomp.py"
spec = importlib.util.spec_from_file_location("pcomp_post", POST)
pcomp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pcomp)

FREQUENCY = pcomp.FREQUENCY


# step timing

def test_step_ends_known_sweep():
    time = np.linspace(0, 40e-9, 11)
    ends = pcomp.step_ends(time, 10e-9, 2e-9, 15)
    assert ends[0] == pytest.approx(12e-9)
    assert ends[-1] == pytest.approx(40e-9)
    assert np.allclose(np.diff(ends), 2e-9)


def test_step_ends_rejects_a_short_record():
    time = np.linspace(0, 39e-9, 11)
    with pytest.raises(ValueError, match="before the sweep's end"):
        pcomp.step_ends(time, 10e-9, 2e-9, 15)


@pytest.mark.parametrize("settle, dwell", [(-1e-9, 2e-9), (10e-9, 0.5e-9)])
def test_step_ends_rejects_bad_timing(settle, dwell):
    with pytest.raises(ValueError, match="do not make a sweep"):
        pcomp.step_ends(np.linspace(0, 1e-6, 11), settle, dwell, 5)


# DC power flatness

def test_pdc_spread_over_linear_steps_only():
    pin = np.array([-40.0, -37.0, -34.0, -22.0, -20.0])
    pdc = np.array([0.0500, 0.0501, 0.0502, 0.0600, 0.0700])
    spread, count = pcomp.pdc_spread(pin, pdc, pin_p1db=-19.0)
    assert count == 3
    assert spread == pytest.approx(0.0002 / 0.0501, rel=1e-9)


@pytest.mark.parametrize("pdc", [[0.0500, 0.0502, 0.0501], [0.0502, 0.0500, 0.0501]])
def test_pdc_spread_in_both_orders(pdc):
    spread, _ = pcomp.pdc_spread(np.array([-40.0, -37.0, -34.0]), np.array(pdc), pin_p1db=-10.0)
    assert spread == pytest.approx(0.0002 / 0.0501, rel=1e-9)


def test_pdc_spread_needs_two_linear_steps():
    with pytest.raises(ValueError, match="fewer than two steps"):
        pcomp.pdc_spread(np.array([-40.0, -30.0, -20.0]), np.array([1.0, 1.0, 1.0]), pin_p1db=-26.0)


# whole post script on a synthetic record

def synthetic_record(folder, drift=0.0, truncate=False, gain_ac=20.0):
    """A linear 20 dB stage ahead of a hard clip at 1 V, with an ideal 2.375 V supply."""
    settle, dwell, pref = 4e-9, 1e-9, -20.0
    levels = pref + pcomp.OFFSETS_DB
    ends = settle + dwell * np.arange(1, levels.size + 1)
    time = np.arange(0, ends[-1] + 1e-15, 1 / (FREQUENCY * 32))
    if truncate:
        time = time[time < ends[-2]]
    step = np.minimum(np.searchsorted(ends, time, side="left"), levels.size - 1)
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (levels[step] / 10))
    phase = np.sin(2 * np.pi * FREQUENCY * time)
    source = amplitude * phase
    output = np.clip(10 * source / 2, -1.0, 1.0)
    supply = -(0.02 + drift * time / ends[-1]) * np.ones_like(time)
    columns = {
        "p2": output, "amp": amplitude, "icc": supply, "icco": supply, "iddd": 0 * time,
        "b1": source / 2, "c1": 5 * source, "b2": 5 * source, "c2": output,
        "core_cbb": 0 * time, "core_x": 0 * time, "core_b": 0 * time,
        "drv_cbb": 0 * time, "drv_x": 0 * time, "drv_b": 0 * time,
        "settle": 0 * time + 1e9 * settle, "dwell": 0 * time + 1e9 * dwell, "pref": 0 * time + pref,
        "gain_ac": 0 * time + gain_ac,
    }
    table = np.column_stack([np.column_stack([time, columns[name]]) for name in pcomp.NAMES])
    np.savetxt(folder / "pcomp.txt", table)


def clip_p1db_dbm():
    """Output 1 dB point of a sine clipped at 1 V into 50 Ohm, from its fundamental."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    drive = np.linspace(1.0, 2.0, 2001)
    gain = np.array([2 * np.mean(np.clip(a * np.sin(phase), -1, 1) * np.sin(phase)) / a for a in drive])
    a1db = np.interp(-10 ** (-1 / 20), -gain, drive)
    return 10 * np.log10((10 ** (-1 / 20) * a1db) ** 2 / (2 * 50) / 1e-3)


def test_post_script_on_a_clipping_stage(tmp_path, capsys):
    synthetic_record(tmp_path)
    pcomp.main(tmp_path, 2.375, 1.14)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["op1db_dbm"]) == pytest.approx(clip_p1db_dbm(), abs=0.15)
    assert float(printed["ip1db_dbm"]) == pytest.approx(clip_p1db_dbm() - 19.0, abs=0.15)
    assert float(printed["pdc_p1db_mw"]) == pytest.approx(2 * 2.375 * 20, rel=1e-3)


@pytest.mark.parametrize("gain_ac, error", [(20.0, 0.0), (20.3, -0.3), (19.8, 0.2)])
def test_post_script_gain_error_against_the_ac_gain(tmp_path, capsys, gain_ac, error):
    synthetic_record(tmp_path, gain_ac=gain_ac)
    pcomp.main(tmp_path, 2.375, 1.14)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # linear resampling of 32 samples a period loses 0.028 dB of the tone
    assert float(printed["gain_ac_db"]) == pytest.approx(gain_ac, abs=1e-4)
    assert float(printed["step_gain_db"]) == pytest.approx(20.0 - 0.028, abs=0.005)
    assert float(printed["gain_error_db"]) == pytest.approx(error - 0.028, abs=0.005)


def test_gain_error_from_the_lowest_step():
    gain, error = pcomp.gain_error(np.array([-40.0, -30.0]), np.array([-14.5, -5.0]), 25.3)
    assert gain == pytest.approx(25.5)
    assert error == pytest.approx(0.2)


@pytest.mark.parametrize("gain_ac", [0.0, float("nan")])
def test_gain_error_needs_the_ac_gain(gain_ac):
    with pytest.raises(ValueError, match="no small-signal gain"):
        pcomp.gain_error(np.array([-40.0]), np.array([-20.0]), gain_ac)


def test_post_script_refuses_a_record_without_the_ac_gain(tmp_path):
    synthetic_record(tmp_path)
    table = np.loadtxt(tmp_path / "pcomp.txt")
    np.savetxt(tmp_path / "pcomp.txt", table[:, :-2])
    with pytest.raises(ValueError):
        pcomp.main(tmp_path, 2.375, 1.14)


def test_post_script_refuses_a_drifting_supply(tmp_path):
    synthetic_record(tmp_path, drift=0.001)
    with pytest.raises(ValueError, match="has not settled"):
        pcomp.main(tmp_path, 2.375, 1.14)


def test_post_script_refuses_a_short_record(tmp_path):
    synthetic_record(tmp_path, truncate=True)
    with pytest.raises(ValueError, match="before the sweep's end"):
        pcomp.main(tmp_path, 2.375, 1.14)


def test_post_script_refuses_a_garbled_record(tmp_path):
    synthetic_record(tmp_path)
    lines = (tmp_path / "pcomp.txt").read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[3], "nan?")
    (tmp_path / "pcomp.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        pcomp.main(tmp_path, 2.375, 1.14)
