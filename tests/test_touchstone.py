import importlib.util
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("touchstone", ROOT / "scripts" / "touchstone.py")
touchstone = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(touchstone)

FOLDER = Path("spec") / "sparam" / "tt_lbond_0.35n_lbyp_50p"


def wide_sweep(run, freq, s11, s21, s12, s22):
    """A wrdata file as the deck writes it: scale, real and imaginary part for each vector."""
    folder = run / FOLDER
    folder.mkdir(parents=True)
    with open(folder / "sp_wide.txt", "w") as handle:
        for row in zip(freq, s11, s21, s12, s22):
            fields = []
            for value in row[1:]:
                fields += [f"{row[0]:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
            handle.write(" " + "  ".join(fields) + " \n")
    return folder / "sp_wide.txt"


def synthetic(count=7):
    freq = np.logspace(8, np.log10(60e9), count)
    phase = np.exp(-2j * np.pi * freq * 20e-12)
    return freq, 0.2 + 0.1j * phase, 30 * phase, 1e-4 * phase, 0.3 - 0.2j * phase


def write(run, target, corners="tt"):
    touchstone.main(["write", str(run), str(target), corners, "--lbond", "0.35n", "--lbyp", "50p"])


def test_two_port_round_trips_through_s2p(tmp_path):
    freq, s11, s21, s12, s22 = synthetic()
    wide_sweep(tmp_path / "runs", freq, s11, s21, s12, s22)
    write(tmp_path / "runs", tmp_path / "out")

    network = skrf.Network(str(tmp_path / "out" / "alpine_beacon_tt.s2p"))
    assert network.f == pytest.approx(freq, rel=1e-9)
    assert np.all(network.z0 == 50)
    for (row, column), expected in {(0, 0): s11, (0, 1): s12, (1, 0): s21, (1, 1): s22}.items():
        assert network.s[:, row, column] == pytest.approx(expected, rel=1e-8, abs=1e-14)
    text = (tmp_path / "out" / "alpine_beacon_tt.s2p").read_text()
    assert "corner tt, lbond 0.35 nH, lbyp 50 pH, schematic with the extracted output core" in text


def test_missing_corner_fails_and_writes_nothing(tmp_path):
    wide_sweep(tmp_path / "runs", *synthetic())
    with pytest.raises(SystemExit) as failure:
        write(tmp_path / "runs", tmp_path / "out", "tt,slow_hot")
    assert "slow_hot" in str(failure.value.code)
    assert not list(tmp_path.glob("out/*.s2p"))


@pytest.mark.parametrize("damage", ["column", "nan", "order"])
def test_garbled_sweep_fails(tmp_path, damage):
    path = wide_sweep(tmp_path / "runs", *synthetic())
    lines = path.read_text().splitlines()
    if damage == "column":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif damage == "nan":
        lines[3] = lines[3].replace(lines[3].split()[1], "nan", 1)
    else:
        lines[2], lines[3] = lines[3], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as failure:
        write(tmp_path / "runs", tmp_path / "out")
    assert str(failure.value.code).startswith("touchstone:")


def test_corners_of_the_specification(capsys):
    touchstone.main(["corners", str(ROOT / "signoff" / "alpine_beacon.limits.toml")])
    assert capsys.readouterr().out.strip() == "tt,slow_cold,slow_hot,fast_cold"


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\n')
    with pytest.raises(SystemExit):
        touchstone.main(["corners", str(limits)])
