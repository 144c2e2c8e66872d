"""Figure of the whole bench: gain of the calibrated circuit at -20 dBm available input."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from alpine_beacon import measure  # noqa: E402

FREQUENCY = 24.125e9
AVAILABLE_DBM = -20.0

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
time, v = measure.parse_wrdata(folder / "whole_tran.txt", ["done", "p2", "src", "c4", "c3", "c2", "c1", "c0"])
done = measure.crossings(time, v["done"], vddd / 2)
if done.size != 1 or v["done"][-1] < vddd / 2:
    raise SystemExit(f"whole: DONE rose {done.size} times and ends {'high' if v['done'][-1] > vddd / 2 else 'low'}")
# the gain counts only if the code was final before the measured periods began
if done[0] > time[-1] - 24 / FREQUENCY:
    raise SystemExit("whole: DONE rose inside the measured window")

emf = measure.fundamental_amplitude(time, v["src"], FREQUENCY, 24)
source_dbm = measure.dbm(emf**2 / (8 * 50))
pout = measure.fundamental_power_dbm(time, v["p2"], FREQUENCY, 50, 24)
code = sum(int(v[f"c{bit}"][-1] > vddd / 2) << bit for bit in range(5))
print(f"tx_code = {code}")
print(f"tx_source_dbm = {source_dbm:.4f}")
print(f"tx_pout_dbm = {pout:.4f}")
print(f"tx_gain_db = {pout - AVAILABLE_DBM:.4f}")
