"""Markdown table of the rows by corner from a signoff run's values.csv, for the datasheet."""
import csv
import sys
from collections import defaultdict

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")


def main(path, rows):
    values = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            if "sample" in record["where"]:
                continue
            values[(record["row"], corner)].append(float(record["value"]))
    print("| Row | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for row in rows:
        cells = []
        for corner in CORNERS:
            found = values.get((row, corner))
            if not found:
                cells.append("")
            elif min(found) == max(found):
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
        print(f"| {row} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
