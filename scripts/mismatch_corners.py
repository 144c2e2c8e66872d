"""Worst calibrated current and cycles of each corner's mismatch samples, from a signoff sim --out folder."""
import re
import sys
from collections import defaultdict
from pathlib import Path

SAMPLES = 20
FIGURES = ("iq_error_pct", "cal_cycles")


def figures(post_log):
    """The figures of one sample, or the reason it has none."""
    if not post_log.is_file():
        log = post_log.parent / "run.log"
        errors = [line for line in log.read_text().splitlines() if "rror" in line or "too small" in line] if log.is_file() else []
        return None, errors[0][:160] if errors else "no post log and no error in run.log"
    text = post_log.read_text()
    found = {name: re.search(rf"^{name} = (\S+)$", text, re.M) for name in FIGURES}
    if not all(found.values()):
        return None, text.strip().splitlines()[-1][:160] if text.strip() else "empty post log"
    return {name: float(match.group(1)) for name, match in found.items()}, None


def main(out):
    runs = Path(out) / "spec" / "calib"
    folders = sorted(runs.glob("*_sample_*"))
    if not folders:
        raise SystemExit(f"mismatch-corners: no sample runs under {runs}")
    samples = defaultdict(dict)
    for folder in folders:
        corner, sample = re.fullmatch(r"(.+)_sample_(\d+)", folder.name).groups()
        samples[corner][int(sample)] = figures(folder / "post.log")

    status = 0
    for corner, runs_of_corner in sorted(samples.items()):
        good = {sample: values for sample, (values, _) in runs_of_corner.items() if values}
        failed = {sample: reason for sample, (_, reason) in runs_of_corner.items() if reason}
        line = f"{corner}: {len(good)} of {SAMPLES} samples"
        if good:
            errors = {sample: values["iq_error_pct"] for sample, values in good.items()}
            cycles = [values["cal_cycles"] for values in good.values()]
            worst = max(errors, key=lambda sample: abs(errors[sample]))
            line += (f", current error {min(errors.values()):+.2f} to {max(errors.values()):+.2f} % "
                     f"(worst sample {worst}), cycles {min(cycles):.0f} to {max(cycles):.0f}")
        print(line)
        for sample, reason in sorted(failed.items()):
            print(f"  sample {sample} gave no figure: {reason}")
        if failed or len(runs_of_corner) != SAMPLES:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
