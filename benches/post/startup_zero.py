"""Figures of the startup_zero bench: start-up from an all-zero state with static supplies."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from alpine_beacon import measure  # noqa: E402

SETTLE_WINDOW = 0.5e-6
TOLERANCE = 0.05
# A quarter of the 16 mA target. Without its core running, the reference's Vbe-over-R share alone
# can hold the output stage near 1 mA when hot.
RUNNING_MA = 4.0


def startup(time, iq, vcc, vdd):
    """Settled output-stage current (mA) and the time (s) from t = 0 to within 5% of it.

    A bias that never started is flat too, so a settled current under RUNNING_MA gives the
    whole record as its start-up time.
    """
    # With uic the first point written is the first step, not t = 0.
    if time[0] > 1e-9 or time[-1] < 2 * SETTLE_WINDOW:
        raise ValueError(f"the record runs from {time[0]:.3e} to {time[-1]:.3e} s, it must start by 1 ns "
                         f"and last at least {2 * SETTLE_WINDOW:.1e} s")
    window = time > time[-1] - SETTLE_WINDOW
    if abs(vcc[-1] / vdd - 1) > 0.01:
        raise ValueError(f"VCC ends at {vcc[-1]:.4f} V, not at its static {vdd:.4f} V")
    settled = iq[window].mean()
    if settled < RUNNING_MA:
        return settled, float(time[-1])
    return settled, min(measure.settle_time(time, iq, settled, TOLERANCE, 0.0, time[-1]), float(time[-1]))


def main(folder, vdd):
    time, v = measure.parse_wrdata(folder / "startup_zero_tran.txt", ["icco", "vcc"])
    settled, seconds = startup(time, -1e3 * v["icco"], v["vcc"], vdd)
    if settled < RUNNING_MA:
        print(f"startup_zero: the output-stage current stays at {settled:.4f} mA, the bias never started")
    print(f"zero_iq_settled_ma = {settled:.4f}")
    print(f"zero_startup_us = {1e6 * seconds:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ.get("SIGNOFF_VDD", "2.5")))
    except (OSError, ValueError) as error:
        raise SystemExit(f"startup_zero: {error}")
