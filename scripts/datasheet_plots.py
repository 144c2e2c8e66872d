"""Datasheet curves from a signoff run: power sweeps, S-parameters, and the model's curves."""
import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from alpine_beacon import measure, model  # noqa: E402
import skrf  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
STEP = re.compile(r"^step +\d+: pin +(\S+) dBm +pout +(\S+) dBm +pdc +(\S+) mW")


def sweep(folder):
    rows = [tuple(map(float, match.groups())) for match in map(STEP.match, (folder / "post.log").read_text().splitlines()) if match]
    if len(rows) < 6:
        raise SystemExit(f"{folder}: no power sweep in post.log")
    return np.array(rows).T


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="signoff output folder, such as build/signoff/alpine_beacon")
    parser.add_argument("label", help="name of the run for the titles")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--held-only", action="store_true", help="only the model's curves with the 27 C code held")
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="corners of the held-code curves")
    args = parser.parse_args()
    spec = Path(args.run) / "spec"
    out = Path(args.out)
    held_curves(spec, args.label, out, args.corners)
    if args.held_only:
        return

    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        pin, pout, pdc = sweep(spec / "pcomp" / f"{corner}_lbond_0.35n_lbyp_50p")
        power.plot(pin, pout, marker=".", label=corner)
        efficiency.plot(pin, 100 * (measure.watt(pout) - measure.watt(pin)) / (1e-3 * pdc), marker=".", label=corner)
    power.set(xlabel="available input power (dBm)", ylabel="output power (dBm)", title="Pout against Pin, 24.125 GHz")
    efficiency.set(xlabel="available input power (dBm)", ylabel="PAE (%)", title="PAE against Pin")
    for axis in (power, efficiency):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"Drawn core extracted, other blocks schematic, {args.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_power.png", dpi=80)

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        freq, s = measure.parse_wrdata(spec / "sparam" / f"{corner}_lbond_0.35n_lbyp_50p" / "sp_wide.txt",
                                       ["s11", "s21", "s12", "s22"], complex_values=True)
        line, = axis.plot(freq / 1e9, measure.db20(abs(s["s21"])), label=f"S21 {corner}")
        axis.plot(freq / 1e9, measure.db20(abs(s["s11"])), linestyle="--", color=line.get_color())
    axis.set(xscale="log", xlabel="frequency (GHz)", ylabel="dB", ylim=(-40, 45),
             title="S21 (solid) and S11 (dashed), 0.35 nH bond, 50 pH bypass lead")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle(f"Drawn core extracted, other blocks schematic, {args.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_sparam.png", dpi=80)

    model_curves(spec, args.label, out)


def stage_at(record, name, s=None):
    """A stage of the model from the bench's record, its two-port at 24.125 GHz alone."""
    pairs = np.array(s if s is not None else record[name]["s"])
    matrix = pairs[..., 0] + 1j * pairs[..., 1]
    frequency = skrf.Frequency.from_f([model.F0 - 1e6, model.F0 + 1e6], unit="Hz")
    network = skrf.Network(frequency=frequency, s=np.stack([matrix, matrix]), z0=50)
    return model.Stage(name, network, model.Rapp(**record[name]["law"]))


def mismatch_extremes(spec):
    """Least and greatest calibrated current error over the run's mismatch samples, in percent."""
    with open(spec / "values.csv") as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "iq_calibrated_mismatch"]
    if len(values) < 2:
        raise SystemExit(f"{spec}: no mismatch samples of iq_calibrated_mismatch in values.csv")
    return min(values), max(values)


def model_curves(spec, label, out):
    records = {corner: json.loads((spec / "model" / corner / "model.json").read_text()) for corner in CORNERS}

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, record in records.items():
        gains = {int(t): g for t, g in record["temperature"]["gain_db"].items()}
        temperatures = sorted(gains)
        axis.plot(temperatures, [gains[t] for t in temperatures], marker=".", label=corner)
    axis.set(xlabel="temperature (C)", ylabel="S21 at 24.125 GHz (dB)",
             title="Gain against temperature, code held from a 27 C calibration")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle(f"Model (stage two-ports from the schematic with the extracted core), {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_temperature.png", dpi=80)

    record = records["tt"]
    low, high = mismatch_extremes(spec)
    pin = np.linspace(-45, -10, 141)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for temperature, style in ((-40, ":"), (27, "-"), (105, "--")):
        stages = record["temperature"]["s"][str(temperature)]
        current = record["temperature"]["output_current_ma"][str(temperature)] / record["output_current_ma"]
        for error, colour in ((low, "tab:blue"), (0.0, "black"), (high, "tab:red")):
            driver = stage_at(record, "driver", stages[0])
            output = model.with_gain_change(stage_at(record, "output", stages[1]), error * record["figures"]["output_gain_per_pct_db"])
            path = model.Path(driver, output, output_current_ratio=current * (1 + error / 100))
            axis.plot(pin, model.dbm(path.pout_w(model.watt(pin))), linestyle=style, color=colour,
                      label=f"{temperature} C, Iq {error:+.1f} %")
    axis.set(xlabel="available input power (dBm)", ylabel="output power (dBm)",
             title="Pout against Pin at tt after calibration")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=3)
    figure.suptitle(f"Model, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_model_power.png", dpi=80)


def held_curves(spec, label, out, corners):
    """Gain, output P1dB and PAE at P1dB against temperature, the code of a 27 C calibration held."""
    figure, (gain, power, efficiency) = plt.subplots(1, 3, figsize=(10, 3.4))
    for corner in corners:
        path = spec / "model" / corner / "model.json"
        if not path.exists():
            raise SystemExit(f"{path} is missing, so the held-code curves of {corner} cannot be drawn")
        record = json.loads(path.read_text())
        if "held" not in record:
            raise SystemExit(f"{path} has no held-code figures")
        gains = {int(t): g for t, g in record["temperature"]["gain_db"].items()}
        held = {int(t): figures for t, figures in record["held"].items()}
        line, = gain.plot(sorted(gains), [gains[t] for t in sorted(gains)], marker=".", label=corner)
        for axis, name in ((power, "p1db_dbm"), (efficiency, "pae_pct")):
            axis.plot(sorted(held), [held[t][name] for t in sorted(held)], marker="o", color=line.get_color(), label=corner)
    power.axhline(6, color="grey", linestyle="--", linewidth=0.8)
    efficiency.axhline(8, color="grey", linestyle="--", linewidth=0.8)
    gain.set(xlabel="temperature (C)", ylabel="S21 at 24.125 GHz (dB)", title="Small-signal gain")
    power.set(xlabel="temperature (C)", ylabel="output P1dB (dBm)", title="Output P1dB (limit dashed)")
    efficiency.set(xlabel="temperature (C)", ylabel="PAE at P1dB (%)", title="PAE at P1dB (limit dashed)")
    for axis in (gain, power, efficiency):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"Model with the code of a 27 C calibration held, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_held.png", dpi=80)


if __name__ == "__main__":
    main()
