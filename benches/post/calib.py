"""Figures of the calib bench: calibrated and reset currents, cycles, start-up and supply power."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from alpine_beacon import measure  # noqa: E402

TARGET_MA = 16.0

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "2.5"))
vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
CLOCK = measure.spice_number(os.environ.get("SIGNOFF_TCLK", "100n"))

names = ["vcc", "clk", "rst", "done", "c4", "c3", "c2", "c1", "c0", "icc", "icco", "iddd", "release"]
time, v = measure.parse_wrdata(folder / "calib_tran.txt", names)
iq = -1e3 * v["icco"]


def window_mean(values, inside, what):
    if inside.sum() < 2:
        raise SystemExit(f"calib: the {what} window holds no samples")
    return values[inside].mean()


def code_at(moment):
    return sum(int(np.interp(moment, time, v[f"c{bit}"]) > vddd / 2) << bit for bit in range(5))


def release_time(level, crossing):
    """The deck's release time, from its level on the node RELEASE, checked against the edge of RST_N."""
    moment = float(level[0])
    if not np.all(level == moment) or not 0 < moment < time[-1]:
        raise SystemExit(f"calib: RELEASE reads {level.min():.6g} to {level.max():.6g}, not one time within the run")
    if not 0 <= crossing - moment <= 1e-9:
        raise SystemExit(f"calib: RST_N rises at {1e6 * crossing:.4f} us and RELEASE gives {1e6 * moment:.4f} us")
    return moment


# sequence
rises = measure.crossings(time, v["clk"], vddd / 2)
release = measure.crossings(time, v["rst"], vddd / 2)
done = measure.crossings(time, v["done"], vddd / 2)
if release.size != 1 or done.size != 1:
    raise SystemExit(f"calib: {release.size} reset releases and {done.size} rises of DONE in the run")
reset_release = release_time(v["release"], release[0])
edges = np.concatenate((rises, measure.crossings(time, v["clk"], vddd / 2, rising=False)))
if np.min(np.abs(edges - reset_release)) < CLOCK / 8:
    raise SystemExit(f"calib: a clock edge lies within {1e9 * CLOCK / 8:.1f} ns of the reset release")
cycles = measure.cycles_to_done(rises, release[0], done[0])
after = rises[rises > release[0]]
if after.size < 7:
    raise SystemExit(f"calib: only {after.size} clock edges after reset release, five decisions need seven")
for number, edge in enumerate(after[2:7], start=1):
    print(f"code_decision{number} = {code_at(edge + 0.4 * CLOCK)}")
final_code = code_at(time[-1])

# currents
reset_window = (time > reset_release - CLOCK) & (time <= reset_release)
reset_early = (time > reset_release - 6 * CLOCK) & (time <= reset_release - 5 * CLOCK)
iq_reset = window_mean(iq, reset_window, "reset")
held = time > time[-1] - CLOCK
late = (time > done[0] + 0.5e-6) & (time < done[0] + 0.6e-6)
iq_final = window_mean(iq, held, "held-code")
ramp_end = measure.crossings(time, v["vcc"], 0.9 * vdd)
if ramp_end.size != 1:
    raise SystemExit(f"calib: VCC crossed 90% {ramp_end.size} times")
# A bias that never started is flat too, so it must be running before its settling counts.
running = iq_reset >= 0.25 * TARGET_MA
startup = measure.settle_time(time, iq, iq_reset, 0.05, ramp_end[0], reset_release) - ramp_end[0] if running else np.inf
if not np.isfinite(startup):
    print("startup: the output-stage current did not come within 5% of a running reset value before reset release")
    startup = 1e-3
pdc = vdd * -(window_mean(v["icc"], held, "held-code") + window_mean(v["icco"], held, "held-code"))
pdc -= vddd * window_mean(v["iddd"], held, "held-code")

print(f"final_code = {final_code}")
print(f"cal_cycles = {cycles}")
print(f"iq_reset_ma = {iq_reset:.4f}")
print(f"iq_reset_drift_pct = {100 * (iq_reset / window_mean(iq, reset_early, 'early reset') - 1):.4f}")
print(f"iq_final_ma = {iq_final:.4f}")
print(f"iq_drift_pct = {100 * (iq_final / window_mean(iq, late, 'after-done') - 1):.4f}")
print(f"iq_error_pct = {100 * (iq_final / TARGET_MA - 1):.4f}")
print(f"iq_precal_pct = {100 * (iq_reset / TARGET_MA - 1):.4f}")
print(f"startup_us = {1e6 * startup:.4f}")
print(f"pdc_mw = {1e3 * pdc:.4f}")
