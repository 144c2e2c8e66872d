"""pcomp at slow_hot's process, supply and temperature with the resistors and capacitors at their fast corner."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
PASSIVES = {"cornerRES.lib": ("res_wcs", "res_bcs"), "cornerCAP.lib": ("cap_wcs", "cap_bcs")}


class BenchError(Exception):
    pass


def crossing_header(text):
    """The corner's header with both passive libraries moved from their slow to their fast section."""
    for library, (slow, fast) in PASSIVES.items():
        pattern = rf"^(\.lib\s+\S*{re.escape(library)}\s+){slow}\s*$"
        text, count = re.subn(pattern, rf"\g<1>{fast}", text, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"the corner's header has {count} lines of {library} {slow}, not one")
    return text


def top_level():
    text = (ROOT / "spice/alpine_beacon.spice").read_text()
    found = re.search(r"^\.subckt alpine_beacon_analog .*?^\.ends alpine_beacon_analog\s*$", text, re.M | re.S)
    if not found:
        raise BenchError("spice/alpine_beacon.spice has no subcircuit alpine_beacon_analog")
    return found.group(0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pcomp_crossing"))
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    (folder / "header.spice").write_text(crossing_header(header))
    (folder / "top.spice").write_text(top_level() + "\n")

    fixture = (ROOT / "benches/rf_fixture.inc").read_text()
    if fixture.count(".include spice/alpine_beacon.spice") != 1:
        raise BenchError("benches/rf_fixture.inc does not include the top level once")
    (folder / "fixture.inc").write_text(fixture.replace(".include spice/alpine_beacon.spice", ".include top.spice"))

    # the fixture's defaults come after the header, and the last .param wins
    title, body = (ROOT / "benches/pcomp.sp").read_text().split("\n", 1)
    if body.count(".include benches/rf_fixture.inc") != 1:
        raise BenchError("benches/pcomp.sp does not include its fixture once")
    body = re.sub(r"^\.end\s*$", "", body.replace(".include benches/rf_fixture.inc", ".include fixture.inc"), flags=re.M)
    params = "\n".join(line for line in header.splitlines() if line.startswith(".param"))
    (folder / "run.sp").write_text(f"{title}\n.include header.spice\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                                   f"{body.rstrip()}\n{params}\n.end\n")

    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {kit / name}.osdi" for name in OSDI] + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes).returncode
    both = (folder / "run.log").read_text(errors="replace") + (folder / "run.err").read_text(errors="replace")
    errors = [line for line in both.splitlines() if re.match(r"\s*(Error|error:|ERROR)", line)]
    if status != 0 or errors or "Simulation interrupted" in both:
        raise BenchError(f"the crossing's power sweep failed (exit {status}): {'; '.join(errors[:3])}")

    post = subprocess.run([sys.executable, str(ROOT / "benches/post/pcomp.py")], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise BenchError(f"the crossing's post script failed: {post.stderr.strip()[-300:]}")
    print(post.stdout, end="")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        raise SystemExit(f"pcomp_crossing: {error}")
