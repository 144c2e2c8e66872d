"""Figures of the sparam bench from the files its deck wrote."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from alpine_beacon import measure  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
lbyp = measure.spice_number(os.environ.get("SIGNOFF_LBYP", "50p"))


def two_port(name):
    freq, s = measure.parse_wrdata(folder / name, ["s11", "s21", "s12", "s22"], complex_values=True)
    return freq, s["s11"], s["s21"], s["s12"], s["s22"]


def centre_of(freq):
    index = int(np.argmin(abs(freq - 24.125e9)))
    if abs(freq[index] - 24.125e9) > 1e6:
        raise SystemExit(f"sparam: no point at 24.125 GHz, the nearest is {freq[index] / 1e9:.4f} GHz")
    return index


freq, s11, s21, s12, s22 = two_port("sp_band.txt")
centre = centre_of(freq)
gain_db = 20 * np.log10(abs(s21[centre]))
print(f"gain_db = {gain_db:.4f}")
print(f"s11_db = {20 * np.log10(abs(s11).max()):.4f}")
print(f"s22_db = {20 * np.log10(abs(s22[centre])):.4f}")

freq, s11, s21, s12, s22 = two_port("sp_wide.txt")
k_min, delta_max = measure.worst_stability(freq, s11, s12, s21, s22)
k_dip, delta_dip = measure.worst_stability(*two_port("sp_kdip.txt"))
k_min, delta_max = min(k_min, k_dip), max(delta_max, delta_dip)
print(f"k_min = {k_min:.4f}")
print(f"delta_max = {delta_max:.4f}")

peak_hz, peak_db = measure.gain_peak(freq, s21)
print(f"gain_peak_ghz = {peak_hz / 1e9:.4f}")
print(f"gain_peak_excess_db = {peak_db - gain_db:.4f}")

# The probe current is 1 A, and L1 of match_inter carries its share from match_inter into the base.
freq, probe = measure.parse_wrdata(folder / "z_b2.txt", ["v", "i_l1"], complex_values=True)
z_back, z_core = measure.node_sides(probe["v"], -probe["i_l1"])
margin, margin_hz, form = measure.node_loop_margin(freq, z_back, z_core)
print(f"output-stage base: least loop resistance at a {form} resonance, {margin_hz / 1e9:.3f} GHz")
print(f"nyquist_margin_ohm = {margin:.4f}")
print(f"nyquist_margin_ghz = {margin_hz / 1e9:.4f}")

# output-stage input at the centre, for the driver sweep's stand-in load
for part, values in (("re", z_core.real), ("im", z_core.imag)):
    print(f"core_input_{part}_ohm = {np.interp(np.log(24.125e9), np.log(freq), values):.4f}")

# The output stage's lead is the bypass lead in series with the common-base track inside the core,
# which the fixture adds to the lead (lcbt) and the deck writes with it.
found = re.findall(r"^output_lead_h\s*=\s*(\S+)\s*$", (folder / "output_lead.txt").read_text(), re.M)
if len(found) != 1:
    raise SystemExit("sparam: output_lead.txt holds no single output_lead_h")
output_lead = float(found[0])
if not lbyp < output_lead < lbyp + 1e-9:
    raise SystemExit(f"sparam: the output lead of {output_lead:.4g} H is not the bypass lead of {lbyp:.4g} H and a track")
print(f"output_track_ph = {1e12 * (output_lead - lbyp):.2f}")

# R1 lifted off MID with the base behind it, read where C1 and its lead are inductive
for stage, lead in (("driver", lbyp), ("output", output_lead)):
    freq, into_mid = measure.parse_wrdata(folder / f"r1_{stage}_mid.txt", ["mid", "cbb", "paddle", "lead"],
                                          complex_values=True)
    freq_cbb, into_cbb = measure.parse_wrdata(folder / f"r1_{stage}_cbb.txt", ["mid", "cbb"], complex_values=True)
    if not np.array_equal(freq, freq_cbb):
        raise SystemExit(f"sparam: the two R1 sweeps of the {stage} differ in frequency")
    z_base, r1 = measure.lifted_branch(freq, into_mid["mid"], into_cbb["mid"], into_mid["cbb"], into_cbb["cbb"])
    z_bypass = (into_mid["mid"] - into_mid["paddle"]) / into_mid["lead"]
    measure.bypass_turn(freq, z_bypass, lead)
    least, where = measure.base_resistance_window(freq, z_base, z_bypass)
    print(f"r1_{stage}_ohm = {r1:.3f}")
    print(f"rez_{stage}_ohm = {least:.4f}")
    print(f"rez_{stage}_ghz = {where / 1e9:.4f}")

freq, z = measure.parse_wrdata(folder / "z_follower.txt", ["z"], complex_values=True)
follower_re, follower_hz = measure.least_resistance(freq, z["z"])
print(f"rez_follower_ohm = {follower_re:.4f}")
print(f"rez_follower_ghz = {follower_hz / 1e9:.4f}")
