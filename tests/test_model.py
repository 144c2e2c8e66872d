import importlib.util
import os
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import skrf

from alpine_beacon import model

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def matched_stage(name, gain, law=None):
    """A stage matched to 50 Ohm at both ports, with the given power gain."""
    frequency = skrf.Frequency(23, 25, 5, "GHz")
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 1, 0] = np.sqrt(gain)
    s[:, 0, 1] = 1e-4
    return model.Stage(name, skrf.Network(frequency=frequency, s=s, z0=50), law)


def test_rapp_p1db_in_closed_form():
    law = model.Rapp(gain=100.0, psat_w=0.02, smoothness=2.0)
    # gain 1 dB down where (1 + x^p)^(1/p) = 10^0.1
    x = np.sqrt(10**0.2 - 1)
    expected = x * 0.02 / 10**0.1
    assert law.op1db_w() == pytest.approx(expected, rel=1e-12)
    pin = law.op1db_w() * 10**0.1 / 100.0
    assert model.dbm(law.pout(pin)) - model.dbm(100.0 * pin) == pytest.approx(-1.0, abs=1e-9)


def test_fit_recovers_a_known_law():
    truth = model.Rapp(gain=10**2.5, psat_w=0.012, smoothness=1.6)
    pin = np.arange(-45.0, -10.0, 1.0)
    law, misfit = model.fit_rapp(pin, model.dbm(truth.pout(model.watt(pin))), most_compression_db=6)
    assert misfit < 1e-3
    assert law.psat_w == pytest.approx(0.012, rel=1e-2)
    assert law.smoothness == pytest.approx(1.6, rel=1e-2)


def test_fit_refuses_a_sweep_short_of_compression():
    pin = np.arange(-60.0, -50.0, 1.0)
    with pytest.raises(ValueError, match="short of its 1 dB point"):
        model.fit_rapp(pin, pin + 20)


def test_fit_refuses_a_garbled_sweep():
    with pytest.raises(ValueError):
        model.fit_rapp([-30, -20, np.nan, -10, 0], [0, 10, 20, 28, 30])
    with pytest.raises(ValueError):
        model.fit_rapp([-30, -20], [0, 10])


def test_linear_driver_leaves_compression_to_the_output_stage():
    output_law = model.Rapp(gain=100.0, psat_w=0.01, smoothness=2.0)
    path = model.Path(matched_stage("driver", 20.0, model.Rapp(20.0, 1e3, 2.0)), matched_stage("output", 100.0, output_law))
    pin, pout = path.p1db()
    assert path.gain_db() == pytest.approx(10 * np.log10(2000.0), abs=1e-6)
    assert pout == pytest.approx(float(model.dbm(output_law.op1db_w())), abs=1e-3)
    assert pin == pytest.approx(pout - path.gain_db() + 1.0, abs=1e-6)


def test_two_stages_share_the_decibel():
    # Each Rapp stage with p = 2 is 0.5 dB down where x^2 = 10^0.1 - 1, so placing both stages there
    # puts the cascade's 1 dB point at that drive.
    x = np.sqrt(10**0.1 - 1)
    g1, g2, psat1 = 10.0, 100.0, 1.0
    pin = x * psat1 / g1
    p1 = g1 * pin / 10**0.05
    psat2 = g2 * p1 / x
    path = model.Path(matched_stage("driver", g1, model.Rapp(g1, psat1, 2.0)),
                      matched_stage("output", g2, model.Rapp(g2, psat2, 2.0)))
    found_pin, found_pout = path.p1db()
    assert found_pin == pytest.approx(float(model.dbm(pin)), abs=1e-4)
    assert found_pout == pytest.approx(float(model.dbm(g1 * g2 * pin / 10**0.1)), abs=1e-4)


def test_cascade_gain_is_the_networks_gain_with_mismatch():
    rng = np.random.default_rng(7)
    frequency = skrf.Frequency(24, 24.25, 3, "GHz")
    stages = []
    for name in ("driver", "output"):
        s = 0.3 * (rng.normal(size=(3, 2, 2)) + 1j * rng.normal(size=(3, 2, 2)))
        s[:, 1, 0] *= 20
        stages.append(model.Stage(name, skrf.Network(frequency=frequency, s=s, z0=50)))
    link = model.interface(*stages)
    assert link.mismatch < 1
    assert 10 * np.log10(link.driver_gain * link.output_gain / link.mismatch) == pytest.approx(
        model.small_signal_gain_db(*stages), abs=1e-9)


def test_calibration_residual_range():
    assert model.calibration_residual(4.0) == pytest.approx((-2.0, 2.0))
    assert model.calibration_residual(3.0, offset_steps=0.0) == pytest.approx((-3.0, 0.0))
    assert model.calibration_residual(4.0, ratio_sigma_pct=1.0, comparator_pct=1.0) == pytest.approx((-6.0, 6.0))
    with pytest.raises(ValueError):
        model.calibration_residual(0.0)


@pytest.mark.parametrize("gains, drift, change", [([31.0, 30.0, 28.5], 2.5, 1.5), ([28.5, 30.0, 31.0], 2.5, 1.5),
                                                   ([30.4, 30.0, 29.8], 0.6, 0.4), ([29.8, 30.0, 30.4], 0.6, 0.4)])
def test_gain_drift_is_the_range_and_the_change_is_from_27c(gains, drift, change):
    assert model.gain_drift_db([-40, 27, 105], gains) == pytest.approx(drift)
    assert model.gain_change_db([-40, 27, 105], gains) == pytest.approx(change)


def test_gain_drift_takes_the_extremes_between_the_ends():
    temperatures = [105, 50, 27, 0, -40]
    gains = [29.0, 28.7, 30.0, 30.9, 30.5]
    assert model.gain_drift_db(temperatures, gains) == pytest.approx(2.2)
    assert model.gain_change_db(temperatures, gains) == pytest.approx(1.3)


@pytest.mark.parametrize("temperatures, gains", [([-40, 105], [31.0, 28.5]),
                                                 ([-40, 27, 27, 105], [31.0, 30.0, 30.1, 28.5]),
                                                 ([-20, 27, 105], [31.0, 30.0, 28.5]),
                                                 ([-40, 27, 85], [31.0, 30.0, 28.5]),
                                                 ([-40, 27, 105], [31.0, np.nan, 28.5]),
                                                 ([-40, 27, 105], [31.0, 30.0]),
                                                 ([-40, 27, 105], ["31.0", "oops", "28.5"])])
def test_gain_drift_refuses_garbled_gains(temperatures, gains):
    for function in (model.gain_drift_db, model.gain_change_db):
        with pytest.raises(ValueError):
            function(temperatures, gains)


def test_missing_block_record_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(OSError):
        bench.networks(tmp_path / "stages.txt")


def test_garbled_block_record_fails(tmp_path):
    bench = load_bench()
    record = tmp_path / "stages.txt"
    record.write_text("2.4e10 0.1 0.2 0.3\n2.41e10 0.1 oops 0.3\n")
    with pytest.raises(ValueError):
        bench.networks(record)


def test_temperature_runs_must_cover_the_range(tmp_path):
    bench = load_bench()
    (tmp_path / "run.log").write_text("temperature 27 C: output-stage current 16.0 mA\n")
    with pytest.raises(bench.BenchError):
        bench.temperature_gains(tmp_path)


def synthetic_sweep(folder, bench, link, driver_levels, output_levels, offset_db=0.0, hold=None):
    """A sweeps.txt whose generators follow the tables, the second one offset_db off, with linear stages."""
    dwell, hold, frequency = 2e-9, bench.HOLD if hold is None else hold, model.F0
    time = np.arange(0, (hold + len(driver_levels)) * dwell + 1e-15, 2e-12)
    step = np.clip(((time - 1e-15) // dwell).astype(int) - hold, 0, len(driver_levels) - 1)
    amp1 = np.sqrt(8 * 50 * model.watt(driver_levels[step]))
    amp2 = np.sqrt(8 * link.z_out_driver.real * model.watt(output_levels[step] + offset_db))
    tone = np.sin(2 * np.pi * frequency * time)
    columns = {"amp1": amp1, "amp2": amp2, "b2": 0.1 * amp1 * tone, "sl": 0 * time,
               "p4": 10 * amp2 * tone, "icc": -0.02 + 0 * time, "icco": -0.016 + 0 * time}
    rows = np.column_stack([value for name in columns for value in (time, columns[name])])
    np.savetxt(folder / "sweeps.txt", rows)


LINK = model.Interface(z_out_driver=30 + 7j, z_in_output=4 - 15j, driver_gain=10.0, output_gain=130.0, mismatch=0.4)


def sweep_case(folder, bench, offsets, hold=None):
    """The levels of a synthetic sweep 14 dB apart, and its record with both generators on their tables."""
    driver_levels = -40 + offsets
    output_levels = driver_levels + 14
    synthetic_sweep(folder, bench, LINK, driver_levels, output_levels, hold=hold)
    return LINK, driver_levels, output_levels


def test_sweep_step_off_its_table_fails(tmp_path):
    bench = load_bench()
    link, driver_levels, output_levels = sweep_case(tmp_path, bench, bench.OUTPUT_OFFSETS_DB)
    driver_out, output_out, supply = bench.sweep_results(tmp_path, link, driver_levels, output_levels)
    assert len(driver_out) == len(output_out) == len(driver_levels)
    assert supply[0] == pytest.approx(0.02) and supply[1] == pytest.approx(0.016)
    synthetic_sweep(tmp_path, bench, link, driver_levels, output_levels, offset_db=0.3)
    with pytest.raises(bench.BenchError, match="in its table"):
        bench.sweep_results(tmp_path, link, driver_levels, output_levels)


def test_silent_generator_must_stay_at_zero(tmp_path):
    bench = load_bench()
    link, driver_levels, output_levels = sweep_case(tmp_path, bench, bench.OUTPUT_OFFSETS_DB)
    with pytest.raises(bench.BenchError, match="0 V"):
        bench.sweep_results(tmp_path, link, driver_levels, None)
    with pytest.raises(bench.BenchError, match="0 V"):
        bench.sweep_results(tmp_path, link, None, output_levels)


def test_sweep_step_without_samples_fails(tmp_path):
    bench = load_bench()
    link, driver_levels, output_levels = sweep_case(tmp_path, bench, bench.OUTPUT_OFFSETS_DB)
    record = tmp_path / "sweeps.txt"
    rows = np.loadtxt(record)
    dwell, hold = 2e-9, bench.HOLD
    gap = (rows[:, 0] > (hold + 1) * dwell - 2e-9) & (rows[:, 0] < (hold + 1) * dwell + 1e-12)
    np.savetxt(record, rows[~gap])
    with pytest.raises(bench.BenchError, match="no samples"):
        bench.sweep_results(tmp_path, link, driver_levels, output_levels)


def test_stage_sweep_include_silences_the_other_generator(tmp_path):
    bench = load_bench()
    link = LINK
    driver_levels, output_levels = bench.stage_levels(link, -30.0)
    bench.sweep_include(tmp_path, link, driver_levels, output_levels, "driver")
    text = (tmp_path / "sweep.inc").read_text()
    assert "VAMP2 AMP2 0 0\n" in text and "VAMP1 AMP1 0 PWL(" in text
    bench.sweep_include(tmp_path, link, driver_levels, output_levels, "output")
    text = (tmp_path / "sweep.inc").read_text()
    assert "VAMP1 AMP1 0 0\n" in text and "VAMP2 AMP2 0 PWL(" in text
    with pytest.raises(bench.BenchError):
        bench.sweep_include(tmp_path, link, driver_levels, output_levels, "both")


def test_pae_at_p1db_known_answer():
    # A matched, linear driver hands the output stage exactly g1 times the input, so the output feed is
    # read at that level and the driver feed at the input.
    output_law = model.Rapp(gain=100.0, psat_w=0.01, smoothness=2.0)
    path = model.Path(matched_stage("driver", 20.0, model.Rapp(20.0, 1e3, 2.0)), matched_stage("output", 100.0, output_law))
    pin, pout = path.p1db()
    drive = pin + 10 * np.log10(20.0)
    assert path.output_drive_dbm(pin) == pytest.approx(drive, abs=1e-3)
    driver_feed = model.Feed([-60.0, 0.0], [0.015, 0.015])
    output_feed = model.Feed([drive - 10, drive + 10], [0.030, 0.050])
    pae, pdc = path.pae_at_p1db(driver_feed, output_feed)
    assert pdc == pytest.approx(0.015 + 0.040, rel=1e-4)
    assert pae == pytest.approx(100 * (model.watt(pout) - model.watt(pin)) / 0.055, rel=1e-6)
    assert 10 < pae < 20


def test_feed_refuses_garbled_steps_and_levels_outside():
    with pytest.raises(ValueError):
        model.Feed([-30.0, -20.0, np.nan], [0.05, 0.05, 0.05])
    with pytest.raises(ValueError):
        model.Feed([-20.0, -30.0], [0.05, 0.05])
    with pytest.raises(ValueError):
        model.Feed([-30.0, -20.0], [0.05])
    with pytest.raises(ValueError):
        model.Feed([-30.0, -20.0], [0.05, -0.01])
    with pytest.raises(ValueError, match="outside"):
        model.Feed([-30.0, -20.0], [0.05, 0.06]).at(-10.0)


def test_held_sweep_needs_its_temperature_and_current(tmp_path):
    bench = load_bench()
    assert bench.held_current("held at -4.000000e+01 C: output-stage current 15.25 mA\n", -40) == pytest.approx(15.25)
    with pytest.raises(bench.BenchError):
        bench.held_current("held at 105 C: output-stage current 17.2 mA\n", -40)
    with pytest.raises(bench.BenchError):
        bench.held_current("code_27 = 17\n", 105)


def test_held_sweep_without_its_record_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(OSError):
        bench.held_sweep(tmp_path, -40)


def test_trim_include_must_be_found(tmp_path, monkeypatch):
    bench = load_bench()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bench.write_deck(tmp_path, "benches/model_sweeps.sp", "fixture_split.inc", trim="benches/trim_held.inc")
    deck = (tmp_path / "run.sp").read_text()
    assert ".include benches/trim_held.inc" in deck and "trim_search.inc" not in deck
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* deck\n.control\n.include benches/trim_serach.inc\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="exactly once"):
        bench.write_deck(tmp_path, garbled, "fixture_split.inc", trim="benches/trim_held.inc")


def test_held_sweep_reads_its_own_hold(tmp_path):
    bench = load_bench()
    link, driver_levels, output_levels = sweep_case(tmp_path, bench, bench.HELD_OFFSETS_DB, hold=bench.HELD_HOLD)
    driver_out, _, _ = bench.sweep_results(tmp_path, link, driver_levels, output_levels, hold=bench.HELD_HOLD)
    assert driver_out - driver_levels == pytest.approx(np.full(driver_levels.size, driver_out[0] - driver_levels[0]), abs=0.01)
    with pytest.raises(bench.BenchError):
        bench.sweep_results(tmp_path, link, driver_levels, output_levels, hold=bench.HELD_HOLD + 3)


def top_level_text():
    return (ROOT / "spice/alpine_beacon.spice").read_text()


def test_split_moves_the_output_stage_and_its_feeds():
    bench = load_bench()
    whole, split = bench.split_top_level(top_level_text())
    assert "alpine_beacon_split" not in whole and ".subckt alpine_beacon_split" in split
    lines = {line.split()[0]: line.split() for line in split.splitlines() if line.strip()}
    assert lines["XCORE"][1] == "B2C" and lines["XMIR"][7] == "B2C" and lines["XFBO"][2] == "B2C"
    assert lines["XMINT"][2] == "B2"
    assert "CMP_L B2 B2C" in split


@pytest.mark.parametrize("old, new", [
    ("XFBO C2 B2 VSS out_feedback", "XFBO C2 B2 VSS out_feedback\nXCHOKE BF B2 ind_q15"),
    ("XFBO C2 B2 VSS out_feedback", "XFBO C2 B2 VSS out_feedback\nlchoke bf b2 1n"),
    ("XFBO C2 B2 VSS out_feedback", "XFBO C2 B2 VSS out_feedback\nXEXTRA C2\n+ B2 VSS out_feedback"),
    ("XMIR VCC VSS IDAC IDRV CAL_EN B1 B2 BREP bias_mirror", "XMIR VCC VSS IDAC IDRV CAL_EN B1 BF BREP bias_mirror"),
    ("XFBO C2 B2 VSS out_feedback", ""),
    (".subckt alpine_beacon_analog", ".subckt alpine_beacon_top"),
])
def test_split_refuses_a_top_level_it_does_not_know(old, new):
    bench = load_bench()
    text = top_level_text()
    assert text.count(old) == 1
    with pytest.raises(bench.BenchError):
        bench.split_top_level(text.replace(old, new))


def test_model_jobs_and_dwell_are_checked():
    bench = load_bench()
    assert bench.job_count("1") == (1, False) and bench.job_count("3") == (3, False)
    assert bench.job_count("idle") == (1, True)
    for text in ("0", "-2", "two", "", "1.5", "Idle"):
        with pytest.raises(bench.BenchError):
            bench.job_count(text)
    assert bench.check_dwell("2n") == "2n" and bench.check_dwell(None) is None
    with pytest.raises(bench.BenchError):
        bench.check_dwell("1.5n")


class FakeIdle:
    """Gives an idle core, with its lock, while `free` says so."""

    def __init__(self, folder, free):
        self.folder, self.free, self.asked = folder, free, 0

    def take(self):
        self.asked += 1
        return os.open(self.folder, os.O_RDONLY) if self.free else None


def most_at_once(bench, decks, count):
    """Starts `count` short decks from as many threads and returns the most that ran at once."""
    guard, state = threading.Lock(), {"now": 0, "most": 0}

    def one(_):
        lock = decks.take()
        process = subprocess.Popen(["sleep", "0.4"])
        decks.started(lock)
        with guard:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        process.wait()
        with guard:
            state["now"] -= 1
        decks.done()

    with ThreadPoolExecutor(max_workers=count) as pool:
        list(pool.map(one, range(count)))
    return state["most"]


def test_decks_take_idle_cores_only_when_given(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "IDLE_POLL_S", 0.05)
    assert most_at_once(bench, bench.Decks(1), 4) == 1
    assert most_at_once(bench, bench.Decks(2), 4) == 2
    busy = FakeIdle(tmp_path, free=False)
    assert most_at_once(bench, bench.Decks(1, busy), 4) == 1 and busy.asked > 0
    free = FakeIdle(tmp_path, free=True)
    assert most_at_once(bench, bench.Decks(1, free), 5) == bench.IDLE_DECKS


def test_idle_cores_need_a_signoff_parent_with_cores(tmp_path):
    bench = load_bench()
    # this test's own parent is no signoff run, so no core counts as idle
    idle = bench.IdleCores(tmp_path)
    assert idle.cores == 0 and idle.take() is None
    assert bench.IdleCores.signoff_cores(os.getpid()) == 0


@pytest.mark.parametrize("ratio", [0.8, 1.25])
def test_law_with_input_compression_kept(ratio):
    law = model.Rapp(gain=100.0, psat_w=0.01, smoothness=1.8)
    held = model.with_input_compression_kept(law, ratio)
    assert held.gain == pytest.approx(100.0 * ratio) and held.smoothness == law.smoothness
    assert held.op1db_w() == pytest.approx(law.op1db_w() * ratio, rel=1e-12)
    # the same input power is 1 dB compressed under both laws
    pin = law.op1db_w() * 10**0.1 / law.gain
    assert model.dbm(held.pout(pin)) - model.dbm(held.gain * pin) == pytest.approx(-1.0, abs=1e-9)
    for bad in (0.0, -1.0, np.nan):
        with pytest.raises(ValueError):
            model.with_input_compression_kept(law, bad)


def test_feed_scaled_to_another_current():
    feed = model.Feed([-30.0, -10.0, 0.0], [0.040, 0.042, 0.036])
    held = feed.scaled(1.1)
    assert held.at(-10.0) == pytest.approx(0.0462) and held.at(-5.0) == pytest.approx(1.1 * 0.039)
    assert feed.at(-10.0) == pytest.approx(0.042)
    for bad in (0.0, -0.5, np.nan, np.inf):
        with pytest.raises(ValueError):
            feed.scaled(bad)


def held_case(folder, driver_gain_db, output_gain_db):
    """A temperature record of two matched stages, and the corner's stages with their laws and feeds."""
    (folder / "temperature").mkdir()
    names = ["s11", "s21", "s12", "s22", "t11", "t21", "t12", "t22"]
    frequency = np.linspace(24.0e9, 24.25e9, 5)
    values = {name: 0j * frequency for name in names}
    values["s21"] += 10 ** (driver_gain_db / 20)
    values["t21"] += 10 ** (output_gain_db / 20)
    values["s12"] += 1e-4
    values["t12"] += 1e-4
    columns = [value for name in names for value in (frequency, values[name].real, values[name].imag)]
    np.savetxt(folder / "temperature" / "temperature_105.txt", np.column_stack(columns))
    driver = matched_stage("driver", 20.0, model.Rapp(20.0, 1e3, 2.0))
    output = matched_stage("output", 100.0, model.Rapp(100.0, 0.01, 2.0))
    return driver, output


def test_held_law_keeps_the_input_compression_and_scales_the_dc_power(tmp_path):
    bench = load_bench()
    driver, output = held_case(tmp_path, 10 * np.log10(20.0), 10 * np.log10(80.0))
    corner = model.Path(driver, output)
    _, corner_op1db = corner.p1db()
    feeds = (model.Feed([-60.0, 10.0], [0.010, 0.010]), model.Feed([-60.0, 20.0], [0.040, 0.040]))
    currents = {"output": {105: 17.6, "corner": 16.0}, "vcc": {105: 4.4, "corner": 4.0}}
    held = bench.held_law(tmp_path, 105, driver, output, feeds, currents)
    assert held["gain_db"] == pytest.approx(10 * np.log10(1600.0), abs=1e-3)
    assert held["p1db_dbm"] == pytest.approx(corner_op1db + 10 * np.log10(0.8), abs=2e-3)
    assert held["pdc_mw"] == pytest.approx(11.0 + 44.0, rel=1e-6)
    assert held["current_ratio"] == pytest.approx(1.1)


def test_held_law_without_its_record_or_currents_fails(tmp_path):
    bench = load_bench()
    driver = matched_stage("driver", 20.0, model.Rapp(20.0, 1e3, 2.0))
    output = matched_stage("output", 100.0, model.Rapp(100.0, 0.01, 2.0))
    feeds = (model.Feed([-60.0, 10.0], [0.010, 0.010]), model.Feed([-60.0, 20.0], [0.040, 0.040]))
    currents = {"output": {105: 17.6, "corner": 16.0}, "vcc": {105: 4.4, "corner": 4.0}}
    with pytest.raises(OSError):
        bench.held_law(tmp_path, 105, driver, output, feeds, currents)
    held_case(tmp_path, 13.0, 19.0)
    with pytest.raises(KeyError):
        bench.held_law(tmp_path, 105, driver, output, feeds, {"output": currents["output"], "vcc": {"corner": 4.0}})


def test_temperature_currents_are_read_with_their_vcc_current(tmp_path):
    bench = load_bench()
    lines = [f"temperature {t} C: output-stage current {16 + t / 100:.4f} mA and VCC current 4.5 mA" for t in (-40, 27, 105)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(OSError):
        bench.temperature_gains(tmp_path)
    lines[1] = lines[1].replace("VCC current 4.5", "VCC current nan")
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError):
        bench.temperature_gains(tmp_path)
