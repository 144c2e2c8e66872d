"""Held-code figures of the model's laws beside the transistor sweeps at the held code, from make held-check."""
import json
import math
import sys
from pathlib import Path

TEMPERATURES = ("-40", "105")
COLUMNS = ("p1db_dbm", "pae_pct", "pdc_mw", "gain_db")


def record(out, corner):
    found = sorted((Path(out) / corner / "spec" / "model").glob("*/model.json"))
    if len(found) != 1:
        raise ValueError(f"{corner}: {len(found)} model records under {out}/{corner}, not one")
    data = json.loads(found[0].read_text())
    law, swept = data.get("held", {}), data.get("held_swept", {})
    for temperature in TEMPERATURES:
        for name, entries in (("law", law), ("sweep", swept)):
            values = [entries.get(temperature, {}).get(column) for column in COLUMNS]
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise ValueError(f"{corner}: the {name} figures at {temperature} C are missing or not numbers")
    return law, swept


def main(out, corners):
    print(f"{'corner':<10} {'temp':>5} {'P1dB law':>9} {'sweep':>7} {'diff':>6} {'PAE law':>8} {'sweep':>7} {'diff':>6} "
          f"{'Pdc law':>8} {'sweep':>7} {'gain law':>9} {'sweep':>7}")
    status = 0
    for corner in corners:
        try:
            law, swept = record(out, corner)
        except (OSError, ValueError) as error:
            print(f"{corner:<10} no figures: {error}")
            status = 1
            continue
        for temperature in TEMPERATURES:
            a, b = law[temperature], swept[temperature]
            print(f"{corner:<10} {temperature:>5} {a['p1db_dbm']:9.2f} {b['p1db_dbm']:7.2f} {a['p1db_dbm'] - b['p1db_dbm']:+6.2f} "
                  f"{a['pae_pct']:8.2f} {b['pae_pct']:7.2f} {a['pae_pct'] - b['pae_pct']:+6.2f} "
                  f"{a['pdc_mw']:8.2f} {b['pdc_mw']:7.2f} {a['gain_db']:9.2f} {b['gain_db']:7.2f}")
    return status


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: held_check.py OUT CORNER...")
    sys.exit(main(sys.argv[1], sys.argv[2:]))
