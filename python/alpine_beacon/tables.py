"""Sizing tables from the runs of benches/tables, as CSV and one figure."""

import argparse
import csv
import pathlib

import numpy as np

from alpine_beacon.measure import parse_wrdata

TEMPERATURES = (-40, 27, 105)
COLLECTOR_VOLTAGES = ("0.7", "1.0")
H21_FREQUENCY = 10e9
UNIT_CURRENT = 1e-3
MOS_DEVICES = (
    ("sg13_hv_nmos", 0.45, "id_nmos_045"),
    ("sg13_hv_nmos", 1.0, "id_nmos_100"),
    ("sg13_hv_pmos", 0.45, "id_pmos_045"),
    ("sg13_hv_pmos", 1.0, "id_pmos_100"),
)


def check_logs(folder):
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            if "Error" in line or "error:" in line:
                raise RuntimeError(f"{log}: {line.strip()}")


def read_npn(folder):
    sweeps = {}
    for temperature in TEMPERATURES:
        for vce in COLLECTOR_VOLTAGES:
            path = folder / f"npn13g2_{temperature}_{vce}.dat"
            _, data = parse_wrdata(path, ["vbe", "ic", "ib", "gm", "h21"])

            # The deck leaves zeros after the point where the sweep stopped.
            used = data["ib"] > 0
            sweep = {name: values[used] for name, values in data.items()}
            if np.any(np.diff(sweep["ic"]) <= 0) or np.any(sweep["ic"] <= 0):
                raise ValueError(f"{path}: collector current not rising with base current")
            sweep["beta"] = sweep["ic"] / sweep["ib"]
            sweep["ft"] = sweep["h21"] * H21_FREQUENCY
            sweeps[temperature, float(vce)] = sweep
    return sweeps


def read_mos(folder):
    path = folder / "hv_mos_gmid.dat"
    vgs, data = parse_wrdata(path, ["vgs"] + [column for _, _, column in MOS_DEVICES])
    curves = {}
    for device, length, column in MOS_DEVICES:
        current = data[column]
        if np.any(np.diff(current) <= 0):
            raise ValueError(f"{path}: {column} not rising with |VGS|")
        gm = np.gradient(current, vgs)
        curves[device, length] = {"vgs": vgs, "id": current, "gm": gm, "gm_id": gm / current}
    return curves


def write_csv(folder, npn, mos):
    with open(folder / "npn13g2_ft_gm.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vce_v", "vbe_v", "ic_a", "ib_a", "beta", "gm_s", "ft_hz"])
        for (temperature, vce), sweep in npn.items():
            for row in zip(*(sweep[name] for name in ("vbe", "ic", "ib", "beta", "gm", "ft"))):
                writer.writerow([temperature, vce] + [f"{value:.6g}" for value in row])

    with open(folder / "hv_mos_gmid.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "w_um", "l_um", "abs_vds_v", "abs_vgs_v", "abs_id_a", "gm_s", "gm_id_per_v"])
        for (device, length), curve in mos.items():
            for row in zip(curve["vgs"], curve["id"], curve["gm"], curve["gm_id"]):
                writer.writerow([device, 1.0, length, 1.25] + [f"{value:.6g}" for value in row])


def at_current(sweep, name, current):
    return float(np.interp(np.log(current), np.log(sweep["ic"]), sweep[name]))


def summary(npn, mos):
    lines = ["npn13G2, Nx = 1, tt"]
    lines.append("  T (C)  Vce (V)  Ic at peak fT (mA)  peak fT (GHz)  fT at 1 mA (GHz)  gm at 1 mA (mS)  beta at 1 mA")
    for (temperature, vce), sweep in npn.items():
        peak = int(np.argmax(sweep["ft"]))
        lines.append(
            f"  {temperature:5d}  {vce:7.1f}  {sweep['ic'][peak] * 1e3:18.2f}  {sweep['ft'][peak] / 1e9:13.0f}"
            f"  {at_current(sweep, 'ft', UNIT_CURRENT) / 1e9:16.0f}"
            f"  {at_current(sweep, 'gm', UNIT_CURRENT) * 1e3:15.1f}"
            f"  {at_current(sweep, 'beta', UNIT_CURRENT):12.0f}"
        )
    lines.append("sg13_hv MOS, W = 1 um, |VDS| = 1.25 V, 27 C")
    lines.append("  device        L (um)  gm/ID at 1 uA  at 10 uA  at 100 uA (1/V)")
    for (device, length), curve in mos.items():
        values = [np.interp(np.log(current), np.log(curve["id"]), curve["gm_id"]) for current in (1e-6, 1e-5, 1e-4)]
        lines.append(f"  {device}  {length:6.2f}  {values[0]:13.1f}  {values[1]:8.1f}  {values[2]:9.1f}")
    return "\n".join(lines)


def plot(path, npn, mos):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (ft_axis, gm_axis, mos_axis) = plt.subplots(1, 3, figsize=(12, 3.8))
    colors = {-40: "tab:blue", 27: "tab:green", 105: "tab:red"}
    for (temperature, vce), sweep in npn.items():
        shown = sweep["ic"] >= 10e-6
        style = "-" if vce == 1.0 else "--"
        label = f"{temperature} C, Vce {vce:.1f} V"
        ft_axis.semilogx(sweep["ic"][shown] * 1e3, sweep["ft"][shown] / 1e9, style, color=colors[temperature], label=label)
        gm_axis.semilogx(sweep["ic"][shown] * 1e3, sweep["gm"][shown] * 1e3, style, color=colors[temperature], label=label)
    ft_axis.set(xlabel="Ic (mA)", ylabel="fT (GHz)", title="npn13G2 Nx = 1, fT from |h21| at 10 GHz")
    gm_axis.set(xlabel="Ic (mA)", ylabel="gm at 100 MHz (mS)", title="npn13G2 Nx = 1, gm")
    ft_axis.legend(fontsize=7)

    for (device, length), curve in mos.items():
        shown = curve["id"] >= 1e-9
        style = "-" if device.endswith("nmos") else "--"
        mos_axis.semilogx(curve["id"][shown], curve["gm_id"][shown], style, label=f"{device[5:]} L = {length:g} um")
    mos_axis.set(xlabel="|ID| for W = 1 um (A)", ylabel="gm/ID (1/V)", title="sg13_hv MOS, |VDS| = 1.25 V, 27 C")
    mos_axis.legend(fontsize=7)

    for axis in (ft_axis, gm_axis, mos_axis):
        axis.grid(True, which="both", alpha=0.3)
        axis.title.set_fontsize(9)
    figure.suptitle("Sizing tables, tt models (make tables, python/alpine_beacon/tables.py)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="run folder of the table benches")
    parser.add_argument("figure", type=pathlib.Path, help="PNG to write")
    arguments = parser.parse_args()

    check_logs(arguments.folder)
    npn = read_npn(arguments.folder)
    mos = read_mos(arguments.folder)
    write_csv(arguments.folder, npn, mos)
    plot(arguments.figure, npn, mos)
    print(summary(npn, mos))


if __name__ == "__main__":
    main()
