"""Stability of the transmit path against the common ground inductance, from sparam at every corner, bond and lead."""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from alpine_beacon import measure  # noqa: E402

ROWS = ("rollett_k", "rollett_delta", "base_re_driver", "base_re_output", "nyquist_output_base", "base_re_follower",
        "gain", "s11")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_lbond_(?P<lbond>[^_]+)_lbyp_(?P<lbyp>[^_]+)(?:_lgnd_(?P<lgnd>[^_]+))?$")
TRACK = "output_track_ph"


class SweepError(Exception):
    pass


# rows and their limits

def rows(config):
    """The swept rows, as written in the configuration and the files it includes."""
    found, files = {}, [Path(config)]
    while files:
        data = tomllib.loads(files.pop().read_text())
        included = data.get("include", [])
        files += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        found.update((spec["name"], spec) for spec in data.get("spec", []))

    chosen = []
    for name in ROWS:
        spec = found.get(name)
        if spec is None:
            raise SweepError(f"{config} has no row {name}")
        bench, _, figure = spec["figure"].partition(".")
        if bench != "sparam" or ("min" in spec) == ("max" in spec):
            raise SweepError(f"row {name} is not a one-sided limit on a sparam figure")
        least = "min" in spec
        unit = f" {spec['unit']}" if "unit" in spec else ""
        limit = f"at least {spec['min']}{unit}" if least else f"at most {spec['max']}{unit}"
        points = [(measure.spice_number(lbond), measure.spice_number(lbyp))
                  for lbond in spec["at"]["lbond"] for lbyp in spec["at"]["lbyp"]]
        chosen.append({"name": name, "figure": figure, "least": least, "limit": limit, "points": points})
    return chosen


# run folders

def figures(post_log):
    """Every 'name = number' line of one run's post script."""
    if not post_log.is_file():
        raise SweepError(f"{post_log} is missing")
    found = {}
    for name, text in re.findall(r"^(\w+) = (\S+)$", post_log.read_text(), re.M):
        try:
            found[name] = float(text)
        except ValueError:
            raise SweepError(f"{post_log} gives {name} as {text!r}") from None
    return found


def runs(out, lgnd):
    """Figures of every sparam run under a signoff sim --out folder, by corner, bond and lead."""
    folder = Path(out) / "spec" / "sparam"
    if not folder.is_dir():
        raise SweepError(f"{folder} is missing")
    table = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = FOLDER.match(run.name)
        if not match:
            raise SweepError(f"cannot read the run folder name {run.name}")
        if match["lgnd"] is not None and measure.spice_number(match["lgnd"]) != measure.spice_number(lgnd):
            raise SweepError(f"{run} is not a run at lgnd = {lgnd}")
        point = (match["corner"], measure.spice_number(match["lbond"]), measure.spice_number(match["lbyp"]))
        table[point] = figures(run / "post.log")
    if not table:
        raise SweepError(f"no sparam runs under {out}")
    return table


def worst(table, figure, least, points):
    """The worst value of a figure over the given points, and its point. Every point must have a finite value."""
    found = []
    for point in points:
        value = table.get(point, {}).get(figure)
        if value is None or not math.isfinite(value):
            raise SweepError(f"no finite {figure} at {point[0]}, {point[1]:g} H bond, {point[2]:g} H lead")
        found.append((value, point))
    if not found:
        raise SweepError(f"no points for {figure}")
    return min(found) if least else max(found)


# the sweep

def sim(config, corners, lgnd, out, jobs):
    command = ["signoff", "sim", config, "sparam", "--corner", corners, "-j", jobs, "--at", f"lgnd={lgnd}", "--out", str(out)]
    print(" ".join(command), flush=True)
    # A row that misses its limit makes signoff exit non-zero, so the figures of every run decide instead.
    with open(f"{out}.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                             check=True).stdout.strip()
    return f"{head} with local changes" if changed else head


def table_text(lines, corners, track, source):
    text = [f"sparam against the common ground inductance at {corners}, every bond and lead, "
            f"common-base track {track:.2f} pH, {source}", "",
            "| Common ground (pH) | Row | Figure | Limit | Worst | Corner | Bond (nH) | Lead (pH) |",
            "|---|---|---|---|---|---|---|---|"]
    for lgnd, row, value, (corner, lbond, lbyp) in lines:
        text.append(f"| {measure.spice_number(lgnd) * 1e12:g} | {row['name']} | {row['figure']} | {row['limit']} "
                    f"| {value:.3f} | {corner} | {lbond * 1e9:g} | {lbyp * 1e12:g} |")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--lgnd", default="0,5p,10p,15p")
    parser.add_argument("--out", default="build/ground_sweep")
    parser.add_argument("--jobs", default=str(os.cpu_count()))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    chosen = rows(args.config)
    corners = args.corners.split(",")
    source = f"schematic with the extracted core, commit {commit()}"

    lines, tracks = [], set()
    for lgnd in args.lgnd.split(","):
        folder = out / f"lgnd_{lgnd}"
        sim(args.config, args.corners, lgnd, folder, args.jobs)
        table = runs(folder, lgnd)
        for row in chosen:
            points = [(corner, *point) for corner in corners for point in row["points"]]
            value, point = worst(table, row["figure"], row["least"], points)
            lines.append((lgnd, row, value, point))
        tracks |= {worst(table, TRACK, True, [point])[0] for point in table}

    # The deck takes the track from the layout's estimate, so every run must carry one and the same.
    if len(tracks) != 1 or min(tracks) <= 0:
        raise SweepError(f"the runs carry common-base tracks of {sorted(tracks)} pH, not one above zero")
    text = table_text(lines, args.corners, tracks.pop(), source)
    (out / "ground_sweep.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, OSError, KeyError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"ground-sweep: {error}")
