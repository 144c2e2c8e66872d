"""The model's gain over temperature from its temperature runs alone, with the code of a 27 C trim held."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from alpine_beacon import model  # noqa: E402

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    model_bench.top_levels(folder)
    model_bench.simulate(folder / "temperature", "benches/model_temperature.sp", "fixture_split.inc")
    gains, currents, _ = model_bench.temperature_gains(folder / "temperature")
except (model_bench.BenchError, OSError, ValueError, KeyError) as error:
    raise SystemExit(f"model_drift: {error}")

for temperature in sorted(gains):
    print(f"{temperature} C: gain {gains[temperature]:.3f} dB, output-stage current {currents[temperature]:.3f} mA")
print(f"model_gain_drift_db = {model.gain_drift_db(list(gains), list(gains.values())):.4f}")
print(f"model_gain_cold_db = {gains[-40]:.4f}")
print(f"model_gain_room_db = {gains[27]:.4f}")
print(f"model_gain_hot_db = {gains[105]:.4f}")
print(f"held_iq_rise_pct = {100 * (currents[105] / currents[-40] - 1):.4f}")
print(f"CPU time of the temperature runs: {sum(model_bench.CPU_SECONDS.values()) / 60:.2f} min")
