"""Stability of the transmit path against the common ground inductance, from sparam runs of signoff sim."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from alpine_beacon import measure  # noqa: E402

FIGURES = ("gain_db", "s11_db", "k_min", "delta_max", "gain_peak_ghz", "gain_peak_excess_db",
           "nyquist_margin_ohm", "core_input_re_ohm", "rez_driver_ohm", "rez_output_ohm")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_lbond_(?P<lbond>[^_]+)_lbyp_(?P<lbyp>[^_]+)(?:_lgnd_(?P<lgnd>[^_]+))?$")


def figures(post_log):
    """Every figure of one sparam run, refusing a run that lacks one."""
    if not post_log.is_file():
        raise SystemExit(f"ground-sweep: {post_log} is missing")
    text = post_log.read_text()
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise SystemExit(f"ground-sweep: {post_log} has no {name}")
        found[name] = float(match.group(1))
    return found


def runs(out):
    """Figures of every run folder under a signoff sim --out folder, keyed by corner, bond, lead and lgnd."""
    table = {}
    for post in sorted(Path(out).glob("spec/sparam/*/post.log")):
        match = FOLDER.match(post.parent.name)
        if not match:
            raise SystemExit(f"ground-sweep: cannot read the run folder name {post.parent.name}")
        key = (match["corner"], match["lbond"], match["lbyp"], match["lgnd"] or "10p")
        table[key] = figures(post)
    if not table:
        raise SystemExit(f"ground-sweep: no sparam runs under {out}")
    return table


def least_k(table, corner):
    points = [(values["k_min"], key) for key, values in table.items() if key[0] == corner]
    if not points:
        raise SystemExit(f"ground-sweep: no run at {corner}")
    return min(points)[1]


def sim(config, corner, settings, out):
    command = ["signoff", "sim", config, "sparam", "--corner", corner, "-j", os.environ.get("GROUND_JOBS", str(os.cpu_count())), "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    print(" ".join(command), flush=True)
    # a missed row still leaves its figures, so the run's exit code alone does not decide
    subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--lgnd", default="0,5p,15p")
    parser.add_argument("--out", default="build/ground_sweep")
    args = parser.parse_args()
    out = Path(args.out)

    rows = []
    for corner in args.corners.split(","):
        sim(args.config, corner, [], out / f"{corner}_all")
        table = runs(out / f"{corner}_all")
        _, lbond, lbyp, _ = least_k(table, corner)
        sim(args.config, corner, [f"lbond={lbond}", f"lbyp={lbyp}", f"lgnd={args.lgnd}"], out / f"{corner}_lgnd")
        table.update(runs(out / f"{corner}_lgnd"))
        point = sorted((key for key in table if key[:3] == (corner, lbond, lbyp)),
                       key=lambda key: measure.spice_number(key[3]))
        if len(point) != len(args.lgnd.split(",")) + 1:
            raise SystemExit(f"ground-sweep: {corner} has {len(point)} lgnd points at its least K")
        rows += [(key, table[key]) for key in point]

    print(f"{'corner':10s} {'lbond':6s} {'lbyp':5s} {'lgnd':5s} " + " ".join(f"{name:>12s}" for name in FIGURES))
    for (corner, lbond, lbyp, lgnd), values in rows:
        print(f"{corner:10s} {lbond:6s} {lbyp:5s} {lgnd:5s} " + " ".join(f"{values[name]:12.3f}" for name in FIGURES))


if __name__ == "__main__":
    sys.exit(main())
