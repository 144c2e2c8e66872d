"""Figures of the model bench's short power sweep of the whole path: 1 dB point and PAE there."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from alpine_beacon import measure  # noqa: E402

FREQUENCY = 24.125e9
PERIODS = 24
SUPPLIES = ("icc", "icco", "iddd")
NAMES = ["p2", "amp", "icc", "icco", "iddd", "settle", "dwell", "pref", "gain_ac"]

# levels of the deck's generator, in dB from its reference level pref
OFFSETS_DB = np.array([-1, 0, 1, 2, 3.0])


def step_ends(time, settle, dwell, count):
    """End time of every level. The first level lasts settle plus one dwell."""
    if not (settle >= 0 and dwell > PERIODS / FREQUENCY):
        raise ValueError(f"settle {settle:.3g} s and dwell {dwell:.3g} s do not make a sweep")
    ends = settle + dwell * np.arange(1, count + 1)
    if time[-1] < ends[-1] - 1e-3 * dwell:
        raise ValueError(f"record ends at {time[-1] * 1e9:.3f} ns, before the sweep's end at {ends[-1] * 1e9:.3f} ns")
    return ends


def steps(time, v, levels, ends, vdd, vddd):
    """Available input, output power and DC power of every step, from its last PERIODS periods."""
    rows = []
    for k, end in enumerate(ends):
        inside = time <= end + 1e-15
        window = (time > end - PERIODS / FREQUENCY) & inside
        if not window.any():
            raise ValueError(f"step {k} has no samples in its last {PERIODS} periods")
        pin = float(measure.dbm(np.median(v["amp"][window]) ** 2 / (8 * 50)))
        if not abs(pin - levels[k]) <= 0.05:
            raise ValueError(f"step {k} is at {pin:.2f} dBm in the record, {levels[k]:.2f} dBm in the sweep table")
        pout = measure.fundamental_power_dbm(time[inside], v["p2"][inside], FREQUENCY, 50, PERIODS)
        current = {name: -measure.average_over_periods(time[inside], v[name][inside], FREQUENCY, PERIODS)
                   for name in SUPPLIES}
        rows.append((pin, pout, vdd * (current["icc"] + current["icco"]) + vddd * current["iddd"]))
    return map(np.array, zip(*rows))


def main(folder, vdd, vddd):
    time, v = measure.parse_wrdata(folder / "path.txt", NAMES)
    settle, dwell = 1e-9 * np.median(v["settle"]), 1e-9 * np.median(v["dwell"])
    gain_ac = float(np.median(v["gain_ac"]))
    if np.ptp(v["gain_ac"]) > 1e-9 or np.ptp(v["pref"]) > 1e-9:
        raise ValueError("the small-signal gain or reference level probe is not constant over the record")
    if gain_ac == 0:
        raise ValueError("the deck passed no small-signal gain")
    levels = np.median(v["pref"]) + OFFSETS_DB
    ends = step_ends(time, settle, dwell, levels.size)
    pin, pout, pdc = steps(time, v, levels, ends, vdd, vddd)
    for k in range(levels.size):
        print(f"step {k}: pin {pin[k]:6.2f} dBm  pout {pout[k]:6.2f} dBm  compression {gain_ac - pout[k] + pin[k]:5.2f} dB  "
              f"pdc {1e3 * pdc[k]:7.3f} mW")

    pin_p1db, pout_p1db = measure.compression_against(pin, pout, gain_ac)
    pdc_p1db = float(np.interp(pin_p1db, pin, pdc))
    pae = 100 * (measure.watt(pout_p1db) - measure.watt(pin_p1db)) / pdc_p1db
    print(f"op1db_dbm = {pout_p1db:.4f}")
    print(f"ip1db_dbm = {pin_p1db:.4f}")
    print(f"pae_pct = {pae:.4f}")
    print(f"pdc_p1db_mw = {1e3 * pdc_p1db:.4f}")
    print(f"gain_ac_db = {gain_ac:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")),
             float(os.environ.get("SIGNOFF_VDD", "2.5")), float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    except (OSError, ValueError) as error:
        raise SystemExit(f"model_path: {error}")
