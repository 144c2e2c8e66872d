"""Touchstone files of the transmit path at each corner, from the wide sweep of the sparam bench."""
import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from alpine_beacon import measure  # noqa: E402


def corners(limits):
    """Names of the corners in a limits file, in its order."""
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"touchstone: {error}") from None
    names = [corner.get("name") for corner in table.get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise SystemExit(f"touchstone: no named corners in {limits}")
    return names


def two_port(run, corner, lbond, lbyp):
    """The two-port at one corner from the --out folder of signoff sim."""
    path = Path(run) / "spec" / "sparam" / f"{corner}_lbond_{lbond}_lbyp_{lbyp}" / "sp_wide.txt"
    if not path.is_file():
        raise SystemExit(f"touchstone: {path} is missing")
    try:
        freq, s = measure.parse_wrdata(path, ["s11", "s21", "s12", "s22"], complex_values=True)
    except ValueError as error:
        raise SystemExit(f"touchstone: {error}") from None
    if freq.size < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise SystemExit(f"touchstone: {path}: frequencies are not positive and rising")

    comment = (
        f"alpine_beacon transmit path, corner {corner}, lbond {measure.spice_number(lbond) * 1e9:g} nH, "
        f"lbyp {measure.spice_number(lbyp) * 1e12:g} pH, schematic with the extracted output core"
    )
    return skrf.Network(
        frequency=skrf.Frequency.from_f(freq, unit="Hz"),
        s=np.moveaxis(np.array([[s["s11"], s["s12"]], [s["s21"], s["s22"]]]), -1, 0),
        z0=50,
        name=f"alpine_beacon_{corner}",
        comments=comment,
    )


def main(arguments=None):
    parser = argparse.ArgumentParser()
    modes = parser.add_subparsers(dest="mode", required=True)
    listing = modes.add_parser("corners", help="print the corners of a limits file, with commas between them")
    listing.add_argument("limits")
    writing = modes.add_parser("write", help="write one .s2p a corner")
    writing.add_argument("run", help="--out folder of signoff sim")
    writing.add_argument("target", help="folder for the .s2p files")
    writing.add_argument("corners", help="corners with commas between them")
    writing.add_argument("--lbond", required=True, help="bond wire inductance as given to signoff sim")
    writing.add_argument("--lbyp", required=True, help="bypass inductance as given to signoff sim")
    arguments = parser.parse_args(arguments)

    if arguments.mode == "corners":
        print(",".join(corners(arguments.limits)))
        return

    # every corner is read before any file is written, so a failed run leaves no partial set
    names = [name for name in arguments.corners.split(",") if name]
    if not names:
        raise SystemExit("touchstone: no corners given")
    networks = [two_port(arguments.run, name, arguments.lbond, arguments.lbyp) for name in names]
    target = Path(arguments.target)
    target.mkdir(parents=True, exist_ok=True)
    for network in networks:
        network.write_touchstone(dir=target)
        print(f"touchstone: wrote {target / network.name}.s2p, {len(network.f)} points")


if __name__ == "__main__":
    main()
