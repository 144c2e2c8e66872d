"""Figure of the startup bench: time from the end of a slow supply ramp to the settled output-stage current."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from alpine_beacon import measure  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
time, v = measure.parse_wrdata(folder / "startup_tran.txt", ["icco", "vcc"])
vdd = float(os.environ.get("SIGNOFF_VDD", "2.5"))
iq = -1e3 * v["icco"]
settled = iq[time > time[-1] - 20e-6].mean()
# The bias follows the supply over the ramp, so start-up is timed from the supply's final value.
supply_up = measure.crossings(time, v["vcc"], 0.999 * vdd)
if supply_up.size != 1:
    raise SystemExit(f"startup: VCC crossed 99.9% of its final value {supply_up.size} times")
print(f"slow_iq_at_ramp_end_ma = {np.interp(supply_up[0], time, iq):.4f}")
print(f"slow_iq_settled_ma = {settled:.4f}")
startup = measure.settle_time(time, iq, settled, 0.05, supply_up[0], time[-1]) - supply_up[0]
if settled < 1.0 or not np.isfinite(startup):
    print("startup: the output-stage current did not settle to a running bias within the run")
    startup = 1e-3
print(f"slow_startup_us = {1e6 * startup:.4f}")
