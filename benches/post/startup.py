"""Figure of the startup bench: time from a static supply to the settled output-stage current."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from alpine_beacon import measure  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
time, v = measure.parse_wrdata(folder / "startup_tran.txt", ["icco", "vbp"])
iq = -1e3 * v["icco"]
settled = iq[time > time[-1] - 0.2e-6].mean()
start = iq[time < 5e-9].mean()
print(f"static_iq_start_ma = {start:.4f}")
print(f"static_iq_settled_ma = {settled:.4f}")
startup = measure.settle_time(time, iq, settled, 0.05, 0.0, time[-1])
if settled < 1.0 or startup > 1.5e-6:
    print("startup: the output-stage current did not settle to a running bias within the run")
    startup = 1e-3
print(f"static_startup_us = {1e6 * startup:.4f}")
