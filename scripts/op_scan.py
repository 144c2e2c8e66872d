"""Trim codes whose operating point failed, from the op_scan runs under a signoff sim folder."""
import re
import sys
from pathlib import Path

CODES = range(8, 24)
FAILED = ("could not be simulated", "Transient op failed", "Timestep too small")


def lost_codes(text):
    """Codes whose operating point failed in one op_scan log; a log that misses a code is refused."""
    parts = re.split(r"^op_scan: code (\d+)$", text, flags=re.M)
    sections = {int(parts[index]): parts[index + 1] for index in range(1, len(parts), 2)}
    if sorted(sections) != list(CODES):
        raise ValueError(f"the log holds codes {sorted(sections)}, not 8 to 23")
    unfinished = [code for code, body in sections.items() if f"op_scan: code {code} done" not in body]
    if unfinished:
        raise ValueError(f"the log stops inside the operating point of codes {unfinished}")
    return [code for code, body in sections.items() if any(words in body for words in FAILED)]


def main(out):
    logs = sorted(Path(out).glob("spec/op_scan/*/run.log"))
    if not logs:
        raise SystemExit(f"op_scan: no runs under {out}")
    lost_any = False
    for log in logs:
        try:
            lost = lost_codes(log.read_text(errors="replace"))
        except ValueError as error:
            raise SystemExit(f"op_scan: {log}: {error}")
        lost_any = lost_any or bool(lost)
        print(f"{log.parent.name:20s} lost {len(lost)} of {len(CODES)}: {' '.join(map(str, lost)) or 'none'}")
    return 1 if lost_any else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
