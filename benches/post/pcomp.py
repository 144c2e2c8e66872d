"""Figures of the pcomp bench: compression, peak Vcb, PAE and saturated power."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from alpine_beacon import measure  # noqa: E402

FREQUENCY = 24.125e9
PERIODS = 24
SUPPLIES = ("icc", "icco", "iddd")
NAMES = ["p2", "amp", "icc", "icco", "iddd", "b1", "c1", "b2", "c2",
         "core_cbb", "core_x", "core_b", "drv_cbb", "drv_x", "drv_b", "settle", "dwell", "pref", "gain_ac"]

# levels of the deck's generator, in dB from its reference level pref
OFFSETS_DB = np.array([-22, -19, -16, -4, -2, -1, 0, 1, 2, 3, 5, 8, 12, 16.0])

# steps at least this far below the input 1 dB point count as linear, and their DC power must be flat
LINEAR_BACKOFF_DB = 15.0
PDC_FLATNESS = 0.002


def step_ends(time, settle, dwell, count):
    """End time of every level. The first level lasts settle plus one dwell."""
    if not (settle >= 0 and dwell > PERIODS / FREQUENCY):
        raise ValueError(f"settle {settle:.3g} s and dwell {dwell:.3g} s do not make a sweep")
    ends = settle + dwell * np.arange(1, count + 1)
    if time[-1] < ends[-1] - 1e-3 * dwell:
        raise ValueError(f"record ends at {time[-1] * 1e9:.3f} ns, before the sweep's end at {ends[-1] * 1e9:.3f} ns")
    return ends


def pdc_spread(pin, pdc, pin_p1db, backoff=LINEAR_BACKOFF_DB):
    """Relative spread of DC power over the linear steps, and how many steps that is."""
    linear = np.asarray(pin) <= pin_p1db - backoff
    if linear.sum() < 2:
        raise ValueError(f"fewer than two steps lie {backoff} dB below the input 1 dB point ({pin_p1db:.2f} dBm)")
    values = np.asarray(pdc)[linear]
    return float((values.max() - values.min()) / values.mean()), int(linear.sum())


def gain_error(pin, pout, gain_ac):
    """Gain of the lowest step, and how far it lies from the small-signal gain."""
    if not np.isfinite(gain_ac) or gain_ac == 0:
        raise ValueError(f"the deck passed no small-signal gain ({gain_ac})")
    gain = float(pout[0] - pin[0])
    return gain, gain - gain_ac


def main(folder, vdd, vddd):
    time, v = measure.parse_wrdata(folder / "pcomp.txt", NAMES)
    settle, dwell = 1e-9 * np.median(v["settle"]), 1e-9 * np.median(v["dwell"])
    levels = np.median(v["pref"]) + OFFSETS_DB
    gain_ac = float(np.median(v["gain_ac"]))
    if np.ptp(v["gain_ac"]) > 1e-9:
        raise ValueError("the small-signal gain probe is not constant over the record")
    ends = step_ends(time, settle, dwell, levels.size)
    print(f"sweep: {levels[0]:.2f} to {levels[-1]:.2f} dBm available, settle {1e9 * settle:.1f} ns, dwell {1e9 * dwell:.1f} ns")

    rows = []
    for k, end in enumerate(ends):
        inside = time <= end + 1e-15
        window = (time > end - PERIODS / FREQUENCY) & inside
        amplitude = np.median(v["amp"][window])
        pin = float(measure.dbm(amplitude**2 / (8 * 50)))
        if abs(pin - levels[k]) > 0.05:
            raise ValueError(f"step {k} is at {pin:.2f} dBm in the record, {levels[k]:.2f} dBm in the sweep table")

        def tone(signal):
            return measure.fundamental_amplitude(time[inside], v[signal][inside], FREQUENCY, PERIODS)

        pout = measure.fundamental_power_dbm(time[inside], v["p2"][inside], FREQUENCY, 50, PERIODS)
        current = {name: -measure.average_over_periods(time[inside], v[name][inside], FREQUENCY, PERIODS)
                   for name in SUPPLIES}
        pdc = vdd * (current["icc"] + current["icco"]) + vddd * current["iddd"]
        vcb = max((v["c2"][window] - v["core_cbb"][window]).max(), (v["core_x"][window] - v["core_b"][window]).max(),
                  (v["c1"][window] - v["drv_cbb"][window]).max(), (v["drv_x"][window] - v["drv_b"][window]).max())
        rows.append((pin, pout, pdc, vcb, tone("c1") / tone("b1"), tone("c2") / tone("b2")))
        print(f"step {k:2d}: pin {pin:6.2f} dBm  pout {pout:6.2f} dBm  pdc {1e3 * pdc:7.3f} mW  "
              f"icco {1e3 * current['icco']:6.3f} mA  vcb {vcb:5.3f} V")

    pin, pout, pdc, vcb, driver, output = map(np.array, zip(*rows))
    pin_p1db, pout_p1db = measure.compression_point(pin, pout)
    spread, linear = pdc_spread(pin, pdc, pin_p1db)
    print(f"pdc spread over the {linear} linear steps: {100 * spread:.3f} %")
    if spread > PDC_FLATNESS:
        raise ValueError(f"DC power moves {100 * spread:.3f} % over the linear steps, more than "
                         f"{100 * PDC_FLATNESS:.1f} %, so the circuit has not settled")

    pdc_p1db = np.interp(pin_p1db, pin, pdc)
    pae = 100 * (measure.watt(pout_p1db) - measure.watt(pin_p1db)) / pdc_p1db
    above = min(np.searchsorted(pin, pin_p1db), len(pin) - 1)

    print(f"op1db_dbm = {pout_p1db:.4f}")
    print(f"ip1db_dbm = {pin_p1db:.4f}")
    print(f"vcb_peak_v = {max(vcb[above], vcb[max(above - 1, 0)]):.4f}")
    print(f"pae_pct = {pae:.4f}")
    print(f"pdc_p1db_mw = {1e3 * pdc_p1db:.4f}")
    print(f"psat_dbm = {pout.max():.4f}")
    step_gain, error = gain_error(pin, pout, gain_ac)
    print(f"gain_ac_db = {gain_ac:.4f}")
    print(f"step_gain_db = {step_gain:.4f}")
    print(f"gain_error_db = {error:.4f}")
    print(f"driver_compression_db = {20 * np.log10(np.interp(pin_p1db, pin, driver) / driver[0]):.4f}")

    # the driver's own 1 dB point against the cascade's, both as available input power
    try:
        driver_ip1db, _ = measure.compression_point(pin, pin + 20 * np.log10(driver / driver[0]))
        print(f"driver_p1db_margin_db = {driver_ip1db - pin_p1db:.4f}")
    except ValueError as error:
        print(f"driver: {error}, up to {pin[-1]:.1f} dBm available input")
        print(f"driver_p1db_margin_min_db = {pin[-1] - pin_p1db:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")),
             float(os.environ.get("SIGNOFF_VDD", "2.5")), float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    except (OSError, ValueError) as error:
        raise SystemExit(f"pcomp: {error}")
