"""Worst calibrated current and cycles of each corner's mismatch samples, from a signoff sim --out folder."""
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

SAMPLES = 20
ROWS = {"iq_calibrated_mismatch": "iq_error_pct", "cal_cycles_mismatch": "cal_cycles"}


def main(out):
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"mismatch-corners: {path} is missing")
    figures = defaultdict(dict)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in ROWS:
                continue
            match = re.fullmatch(r"(\S+) sample (\d+)", row["where"])
            if not match:
                raise SystemExit(f"mismatch-corners: cannot read where '{row['where']}'")
            figures[(match[1], ROWS[row["row"]])][int(match[2])] = float(row["value"])
    if not figures:
        raise SystemExit(f"mismatch-corners: no mismatch rows in {path}")

    status = 0
    for corner in sorted({corner for corner, _ in figures}):
        errors = figures[(corner, "iq_error_pct")]
        cycles = figures[(corner, "cal_cycles")]
        missing = sorted(set(range(1, SAMPLES + 1)) - set(errors) | set(range(1, SAMPLES + 1)) - set(cycles))
        worst = max(errors, key=lambda sample: abs(errors[sample])) if errors else None
        line = f"{corner}: {len(errors)} samples"
        if worst is not None:
            line += (f", current error {min(errors.values()):+.2f} to {max(errors.values()):+.2f} % "
                     f"(worst sample {worst}), cycles {min(cycles.values()):.0f} to {max(cycles.values()):.0f}")
        if missing:
            line += f", no figure from samples {missing}"
            status = 1
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
