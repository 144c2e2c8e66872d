import importlib.util
import pathlib

import numpy as np
import pytest

POST = pathlib.Path(__file__).resolve().parent.parent / "benches" / "post" / "model_path.py"
spec = importlib.util.spec_from_file_location("model_path_post", POST)
model_path = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_path)

FREQUENCY = model_path.FREQUENCY


def clip_p1db_dbm():
    """Output 1 dB point of a sine clipped at 1 V into 50 Ohm, from its fundamental."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    drive = np.linspace(1.0, 2.0, 2001)
    gain = np.array([2 * np.mean(np.clip(a * np.sin(phase), -1, 1) * np.sin(phase)) / a for a in drive])
    a1db = np.interp(-10 ** (-1 / 20), -gain, drive)
    return 10 * np.log10((10 ** (-1 / 20) * a1db) ** 2 / (2 * 50) / 1e-3)


def synthetic_record(folder, pref=-9.0, gain_ac=20.0, truncate=False, level_error_db=0.0):
    """A linear 20 dB stage ahead of a hard clip at 1 V, with ideal 2.375 V and 1.14 V supplies."""
    settle, dwell = 4e-9, 4e-9
    levels = pref + model_path.OFFSETS_DB
    ends = settle + dwell * np.arange(1, levels.size + 1)
    time = np.arange(0, ends[-1] + 1e-15, 1 / (FREQUENCY * 32))
    if truncate:
        time = time[time < ends[-2]]
    step = np.minimum(np.searchsorted(ends, time, side="left"), levels.size - 1)
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (levels[step] / 10))
    source = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    columns = {
        "p2": np.clip(10 * source / 2, -1.0, 1.0),
        "amp": amplitude * 10 ** (level_error_db / 20), "icc": -0.004 + 0 * time, "icco": -0.016 + 0 * time,
        "iddd": -0.001 + 0 * time, "settle": 0 * time + 1e9 * settle, "dwell": 0 * time + 1e9 * dwell,
        "pref": 0 * time + pref, "gain_ac": 0 * time + gain_ac,
    }
    table = np.column_stack([np.column_stack([time, columns[name]]) for name in model_path.NAMES])
    np.savetxt(folder / "path.txt", table)


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_clipping_stage_known_answer(tmp_path, capsys):
    synthetic_record(tmp_path)
    model_path.main(tmp_path, 2.375, 1.14)
    printed = figures(capsys)
    # linear resampling of 32 samples a period loses 0.028 dB of the tone, so the 20 dB reference
    # reads about 0.03 dB of compression before the clip
    assert printed["op1db_dbm"] == pytest.approx(clip_p1db_dbm(), abs=0.15)
    assert printed["ip1db_dbm"] == pytest.approx(printed["op1db_dbm"] - 19.0, abs=2e-4)
    assert printed["pdc_p1db_mw"] == pytest.approx(2.375 * 20 + 1.14 * 1, rel=1e-3)
    pae = 100 * (10 ** (printed["op1db_dbm"] / 10) - 10 ** (printed["ip1db_dbm"] / 10)) / printed["pdc_p1db_mw"]
    assert printed["pae_pct"] == pytest.approx(pae, abs=2e-3)


def test_reference_gain_moves_the_point(tmp_path, capsys):
    synthetic_record(tmp_path, gain_ac=20.0)
    model_path.main(tmp_path, 2.375, 1.14)
    low = figures(capsys)["ip1db_dbm"]
    synthetic_record(tmp_path, gain_ac=20.3)
    model_path.main(tmp_path, 2.375, 1.14)
    assert figures(capsys)["ip1db_dbm"] < low - 0.1


def test_sweep_not_bracketing_its_point_fails(tmp_path):
    synthetic_record(tmp_path, pref=-4.0)
    with pytest.raises(ValueError, match="already"):
        model_path.main(tmp_path, 2.375, 1.14)
    synthetic_record(tmp_path, pref=-16.0)
    with pytest.raises(ValueError, match="short of"):
        model_path.main(tmp_path, 2.375, 1.14)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        model_path.main(tmp_path, 2.375, 1.14)


def test_garbled_record_fails(tmp_path):
    synthetic_record(tmp_path)
    record = tmp_path / "path.txt"
    lines = record.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "nan", 1)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model_path.main(tmp_path, 2.375, 1.14)


def test_short_record_and_step_off_its_table_fail(tmp_path):
    synthetic_record(tmp_path, truncate=True)
    with pytest.raises(ValueError, match="before the sweep's end"):
        model_path.main(tmp_path, 2.375, 1.14)
    synthetic_record(tmp_path, level_error_db=0.2)
    with pytest.raises(ValueError, match="sweep table"):
        model_path.main(tmp_path, 2.375, 1.14)


def test_missing_small_signal_gain_fails(tmp_path):
    synthetic_record(tmp_path, gain_ac=0.0)
    with pytest.raises(ValueError, match="no small-signal gain"):
        model_path.main(tmp_path, 2.375, 1.14)
