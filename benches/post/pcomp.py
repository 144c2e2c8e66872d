"""Figures of the pcomp bench: compression, peak Vcb, PAE and saturated power."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from alpine_beacon import measure  # noqa: E402

FREQUENCY = 24.125e9
STEP = 2e-9
PERIODS = 24
SUPPLIES = ("icc", "icco", "iddd")

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "2.5"))
vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
names = ["p2", "amp", "icc", "icco", "iddd", "b1", "c1", "b2", "c2",
         "core_cbb", "core_x", "core_b", "drv_cbb", "drv_x", "drv_b"]
time, v = measure.parse_wrdata(folder / "pcomp.txt", names)
steps = int(round(time[-1] / STEP))
if steps < 6:
    raise SystemExit(f"pcomp: only {steps} steps in the record")


def tone(signal, end):
    inside = time <= end + 1e-15
    return measure.fundamental_amplitude(time[inside], v[signal][inside], FREQUENCY, PERIODS)


rows = []
for k in range(steps):
    end = (k + 1) * STEP
    inside = time <= end + 1e-15
    window = (time > end - PERIODS / FREQUENCY) & inside
    amplitude = np.median(v["amp"][window])
    pin = measure.dbm(amplitude**2 / (8 * 50))
    pout = measure.fundamental_power_dbm(time[inside], v["p2"][inside], FREQUENCY, 50, PERIODS)
    current = {name: -measure.average_over_periods(time[inside], v[name][inside], FREQUENCY, PERIODS) for name in SUPPLIES}
    pdc = vdd * (current["icc"] + current["icco"]) + vddd * current["iddd"]
    vcb = max((v["c2"][window] - v["core_cbb"][window]).max(), (v["core_x"][window] - v["core_b"][window]).max(),
              (v["c1"][window] - v["drv_cbb"][window]).max(), (v["drv_x"][window] - v["drv_b"][window]).max())
    driver = tone("c1", end) / tone("b1", end)
    output = tone("c2", end) / tone("b2", end)
    rows.append((pin, pout, pdc, vcb, driver, output))
    print(f"step {k:2d}: pin {pin:6.2f} dBm  pout {pout:6.2f} dBm  pdc {1e3 * pdc:6.2f} mW  vcb {vcb:5.3f} V")

pin, pout, pdc, vcb, driver, output = map(np.array, zip(*rows))
pin_p1db, pout_p1db = measure.compression_point(pin, pout)
pdc_p1db = np.interp(pin_p1db, pin, pdc)
pae = 100 * (measure.watt(pout_p1db) - measure.watt(pin_p1db)) / pdc_p1db
above = min(np.searchsorted(pin, pin_p1db), len(pin) - 1)

print(f"op1db_dbm = {pout_p1db:.4f}")
print(f"ip1db_dbm = {pin_p1db:.4f}")
print(f"vcb_peak_v = {max(vcb[above], vcb[max(above - 1, 0)]):.4f}")
print(f"pae_pct = {pae:.4f}")
print(f"pdc_p1db_mw = {1e3 * pdc_p1db:.4f}")
print(f"psat_dbm = {pout.max():.4f}")
print(f"driver_compression_db = {20 * np.log10(np.interp(pin_p1db, pin, driver) / driver[0]):.4f}")

# the driver's own 1 dB point against the cascade's, both as available input power
try:
    driver_ip1db, _ = measure.compression_point(pin, pin + 20 * np.log10(driver / driver[0]))
    print(f"driver_p1db_margin_db = {driver_ip1db - pin_p1db:.4f}")
except ValueError as error:
    print(f"driver: {error}, up to {pin[-1]:.1f} dBm available input")
    print(f"driver_p1db_margin_min_db = {pin[-1] - pin_p1db:.4f}")
