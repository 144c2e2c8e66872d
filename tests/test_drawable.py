"""Every rppd and cap_cmim under spice/ within the kit's drawing rules."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# the kit's rules Rppd.a, Rppd.e, MIM.a and MIM.g, in um and um2
RPPD_LEAST = 0.5
MIM_LEAST = 1.14
MIM_MOST_AREA = 5625.0

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def lines_of(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def microns(name, value):
    found = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", value.lower())
    if not found:
        raise ValueError(f"{name}={value} is not a size in um")
    return float(found.group(1)) * SCALE[found.group(2)]


def faults(text):
    """The devices of a netlist that break a drawing rule, one message each."""
    found = []
    for line in lines_of(text):
        tokens = line.split()
        if not tokens[0].upper().startswith("X"):
            continue
        kinds = [token for token in tokens if token.lower() in ("rppd", "cap_cmim")]
        if not kinds:
            continue
        size = dict(token.split("=", 1) for token in tokens if "=" in token)
        if "w" not in size or "l" not in size:
            raise ValueError(f"{tokens[0]} has no w or l")
        width, length = microns("w", size["w"]), microns("l", size["l"])
        if kinds[0].lower() == "rppd":
            if width < RPPD_LEAST or length < RPPD_LEAST:
                found.append(f"{tokens[0]}: rppd {width} x {length} um, under {RPPD_LEAST} um")
        else:
            if width < MIM_LEAST or length < MIM_LEAST:
                found.append(f"{tokens[0]}: cap_cmim {width} x {length} um, under {MIM_LEAST} um")
            if width * length > MIM_MOST_AREA:
                found.append(f"{tokens[0]}: cap_cmim {width * length:.0f} um2, over {MIM_MOST_AREA:.0f} um2")
    return found


NETLISTS = sorted((ROOT / "spice").glob("*.spice"))


def test_netlists_are_found():
    assert len(NETLISTS) >= 10


@pytest.mark.parametrize("netlist", NETLISTS, ids=lambda path: path.name)
def test_every_device_drawable(netlist):
    assert faults(netlist.read_text()) == []


def test_undrawable_case_refused():
    found = faults((ROOT / "tests/cases/undrawable_devices.spice").read_text())
    assert [message.split(":")[0] for message in found] == ["XR1", "XR2", "XC1", "XC2"]


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        faults("XR1 A B VSS rppd w={wide} l=1u\n")
    with pytest.raises(ValueError):
        faults("XR1 A B VSS rppd l=1u\n")
