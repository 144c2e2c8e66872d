"""Minutes of every bench run of a signoff run folder, by bench and corner, from the files each run wrote.

A run's log is created when its simulator starts and its last file is written when it ends. With one
simulator a core, as in CI, that wall time is the run's CPU time to within the post script's seconds.
"""
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")


def minutes(folder):
    # a command bench's own log, else the deck's
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise SystemExit(f"bench-minutes: {folder} holds no run log")
    birth = subprocess.run(["stat", "-c", "%W", str(logs[0])], capture_output=True, text=True, check=True).stdout.strip()
    if not birth.isdigit() or int(birth) == 0:
        raise SystemExit(f"bench-minutes: the file system gives no creation time for {logs[0]}")
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return (end - int(birth)) / 60


def main(run):
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench-minutes: no spec folder under {run}")
    table = defaultdict(lambda: defaultdict(float))
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = next((name for name in CORNERS if folder.name == name or folder.name.startswith(name + "_")), "none")
            table[bench.name][corner] += minutes(folder)
    print("| Bench | " + " | ".join(CORNERS) + " | no corner | all |")
    print("|---|" + "---|" * (len(CORNERS) + 2))
    total = 0.0
    for bench, by_corner in table.items():
        cells = [f"{by_corner[corner]:.1f}" if corner in by_corner else "" for corner in (*CORNERS, "none")]
        total += sum(by_corner.values())
        print(f"| {bench} | " + " | ".join(cells) + f" | {sum(by_corner.values()):.1f} |")
    print(f"| all | " + " | " * (len(CORNERS) + 1) + f"{total:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_minutes.py RUN_FOLDER")
    main(sys.argv[1])
