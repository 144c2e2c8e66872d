"""Inductance of the drawn core's wiring: the estimate's arithmetic, and the strips that the layout records."""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from alpine_beacon import inductance, wiring

ROOT = Path(__file__).resolve().parent.parent
UM = 1e-6


def strip(role, unit, box, along, width, height=5.65, metal="tm2"):
    x0, y0, x1, y1 = box
    length = (x1 - x0) if along == "x" else (y1 - y0)
    return {"role": role, "unit": unit, "metal": metal, "box": list(box), "along": along,
            "width_um": width, "length_um": length, "return_height_um": height}


def test_a_lone_strip_is_its_own_loop_inductance():
    one = strip("emitter riser", "output 1 upper", (0, 0, 6, 100), "y", 6.0)
    assert wiring.coupled_inductance(one, [one]) == pytest.approx(inductance.strip(6 * UM, 5.65 * UM, 100 * UM))


def test_a_neighbour_adds_its_mutual_term_over_the_length_shared():
    one = strip("emitter riser", "output 1 upper", (0, 0, 6, 100), "y", 6.0)
    other = strip("emitter riser", "output 2 upper", (15, 40, 21, 100), "y", 6.0)
    expected = inductance.strip(6 * UM, 5.65 * UM, 100 * UM) + inductance.mutual_per_length(15 * UM, 5.65 * UM) * 60 * UM
    assert wiring.coupled_inductance(one, [one, other]) == pytest.approx(expected)


def test_emitters_couple_only_within_their_half():
    upper = strip("emitter riser", "output 1 upper", (0, 10, 6, 50), "y", 6.0)
    beside = strip("emitter riser", "output 2 upper", (15, 10, 21, 50), "y", 6.0)
    lower = strip("emitter riser", "output 1 lower", (0, -50, 6, -10), "y", 6.0)
    found = wiring.emitters([upper, beside, lower])
    assert found["output 1 lower"] == pytest.approx(wiring.self_inductance(lower))
    assert found["output 1 upper"] > wiring.self_inductance(upper)


def test_a_replica_riser_carries_no_rf_into_its_neighbours():
    output = strip("emitter riser", "output 4 upper", (60, 10, 66, 50), "y", 6.0)
    replica = strip("emitter riser", "replica 5 upper", (75, 10, 81, 50), "y", 6.0)
    found = wiring.emitters([output, replica])
    assert found["output 4 upper"] == pytest.approx(wiring.self_inductance(output))


def test_one_tap_at_the_far_end_sees_the_whole_track():
    track = [strip("input bus", "output 1 upper", (0, 0, 100, 2), "x", 2.0)]
    assert wiring.tapped_track(track) == pytest.approx(wiring.self_inductance(track[0]))


def test_even_taps_tend_to_a_third_of_the_track():
    # n taps at k/n of the length: L' len / n^3 * n (n + 1) (2n + 1) / 6
    n = 8
    taps = [strip("input bus", f"output {k} upper", (0, 0, 100 * k / n, 2), "x", 2.0) for k in range(1, n + 1)]
    whole = inductance.strip(2 * UM, 5.65 * UM, 100 * UM)
    assert wiring.tapped_track(taps) == pytest.approx(whole * (n + 1) * (2 * n + 1) / (6 * n**2))


def test_two_halves_joined_at_the_feed_give_half_of_one():
    upper = [strip("input bus", f"output {k} upper", (0, 5, 15 * k, 7), "x", 2.0) for k in (1, 2, 3)]
    lower = [strip("input bus", f"output {k} lower", (0, -7, 15 * k, -5), "x", 2.0) for k in (1, 2, 3)]
    assert wiring.shared_track(upper + lower, "input bus") == pytest.approx(wiring.tapped_track(upper) / 2)


def test_taps_of_one_track_must_share_its_cross_section():
    taps = [strip("input bus", "output 1 upper", (0, 0, 15, 2), "x", 2.0),
            strip("input bus", "output 2 upper", (0, 0, 30, 3), "x", 3.0)]
    with pytest.raises(ValueError):
        wiring.tapped_track(taps)


def test_the_layout_records_every_unit_and_track(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the layout cannot be drawn")
    gds = tmp_path / "pa_core.gds"
    subprocess.run([sys.executable, str(ROOT / "layout/pa_core.py"), str(gds)], check=True, capture_output=True)
    strips = wiring.load(tmp_path / "pa_core_strips.json")
    roles = {}
    for one in strips:
        roles[one["role"]] = roles.get(one["role"], 0) + 1
    # 16 output units and 2 replica units, the buses tapped by the 16 output units
    assert roles == {"emitter stub": 18, "emitter riser": 18, "output bus": 8, "input bus": 16,
                     "common-base track": 16, "common-base track to R1": 2, "input feed": 1}
    # the bypass capacitors stand in three rows, so the risers run to three distances
    risers = sorted({one["length_um"] for one in strips if one["role"] == "emitter riser"})
    assert len(risers) == 3 and risers[1] - risers[0] == pytest.approx(risers[2] - risers[1])
    estimate = wiring.summary(strips)
    assert 0 < estimate["emitter_min"] < estimate["emitter_max"]
    assert math.isfinite(estimate["common_base_track"]) and estimate["common_base_track"] > 0


def test_the_include_carries_the_track_estimate(tmp_path):
    source = tmp_path / "strips.json"
    track = [strip("common-base track", f"output {k} upper", (0, 5, 15 * k, 6.5), "x", 1.5, 3.59, "m5") for k in (1, 2)]
    route = [strip("common-base track to R1", "all", (0, -40, 0.8, 0), "y", 0.8, 2.56, "m4")]
    riser = [strip("emitter riser", "output 1 upper", (0, 10, 6, 30), "y", 6.0),
             strip("output bus", "output 1", (15, -3, 160, 3), "x", 6.0),
             strip("input bus", "output 1 upper", (0, 20, 15, 22), "x", 2.0),
             strip("input feed", "all", (-20, -13, 8, -11), "x", 2.0)]
    source.write_text(json.dumps({"unit": "um", "strips": track + route + riser}))
    target = tmp_path / "wiring.inc"
    subprocess.run([sys.executable, str(ROOT / "scripts/core_wiring.py"), str(source), str(target)], check=True,
                   capture_output=True)
    expected = wiring.shared_track(track, "common-base track") + wiring.self_inductance(route[0])
    line = [text for text in target.read_text().splitlines() if text.startswith(".param lcbt=")]
    assert len(line) == 1 and float(line[0].split("=")[1].rstrip("p")) == pytest.approx(expected * 1e12, abs=0.01)
