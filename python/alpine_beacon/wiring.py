"""Inductance of the output core's wiring, from the strips that its layout script records.

Each strip is a drawn box of one metal carrying RF current along x or y, at a height over the metal
that returns that current (inductance.py gives the loop inductance per unit length of such a strip).

Emitter of unit i: its stub and its riser, each with the in-phase current of the strips of the same
role in the same half of the array beside it,

    L_i = sum over its strips s of ( L'(s) len(s) + sum over neighbours t of M'(d_st) overlap(s, t) )

where d_st is the centre distance of two parallel strips and overlap(s, t) the length they share.

A shared track tapped by n units in phase, each tap with its own run from the track's feed (len_k),
carries the whole current near its feed and one unit's share at its far end. The inductance that the
n units see together, from the energy of the track, is

    L_track = L' / n^2 * sum over k and m of min(len_k, len_m)

which is a third of the whole track's inductance for taps evenly spread along it. Two such tracks
joined at their feeds carry half the current each, and the pair gives half of one.
"""
import json

from . import inductance

UM = 1e-6


def load(path):
    with open(path) as handle:
        record = json.load(handle)
    if record.get("unit") != "um" or not record.get("strips"):
        raise ValueError(f"{path}: no strips in um")
    return record["strips"]


def _centre(strip):
    x0, y0, x1, y1 = strip["box"]
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def _span(strip):
    x0, y0, x1, y1 = strip["box"]
    return (x0, x1) if strip["along"] == "x" else (y0, y1)


def _half(strip):
    return strip["unit"].split()[-1] if strip["unit"].split()[-1] in ("upper", "lower") else ""


def self_inductance(strip):
    """Loop inductance in H of one strip over its return, with no neighbour."""
    return inductance.strip(strip["width_um"] * UM, strip["return_height_um"] * UM, strip["length_um"] * UM)


def coupled_inductance(strip, others):
    """Loop inductance in H of a strip with the in-phase current of the parallel strips in others."""
    value = self_inductance(strip)
    height = strip["return_height_um"] * UM
    (a0, a1), centre = _span(strip), _centre(strip)
    across = 1 if strip["along"] == "x" else 0
    for other in others:
        if other is strip or other["along"] != strip["along"]:
            continue
        b0, b1 = _span(other)
        shared = min(a1, b1) - max(a0, b0)
        distance = abs(_centre(other)[across] - centre[across])
        if shared > 0 and distance > 0:
            value += inductance.mutual_per_length(distance * UM, height) * shared * UM
    return value


def emitters(strips):
    """{unit: H} of each unit's emitter stub and riser, with their in-phase neighbours. Only the
    output units carry the RF current: the replica's base is fed from its own bias, not from the input,
    so a replica's strips couple into no estimate."""
    found = {}
    for role in ("emitter stub", "emitter riser"):
        chosen = [strip for strip in strips if strip["role"] == role]
        for strip in chosen:
            neighbours = [other for other in chosen if _half(other) == _half(strip)
                          and (other is strip or other["unit"].startswith("output"))]
            found[strip["unit"]] = found.get(strip["unit"], 0.0) + coupled_inductance(strip, neighbours)
    if not found:
        raise ValueError("no emitter strips")
    return found


def tapped_track(strips):
    """Inductance in H that n in-phase taps see together, from each tap's run along one track."""
    if not strips:
        raise ValueError("a track needs at least one tap")
    per_length = [self_inductance(strip) / (strip["length_um"] * UM) for strip in strips]
    if max(per_length) > min(per_length) * (1 + 1e-9):
        raise ValueError("the taps of one track must share its width and height")
    lengths = [strip["length_um"] * UM for strip in strips]
    n = len(lengths)
    return per_length[0] / n**2 * sum(min(a, b) for a in lengths for b in lengths)


def shared_track(strips, role):
    """A role's track in each half, tapped by its units and joined at the feed: the pair in parallel."""
    halves = {}
    for strip in strips:
        if strip["role"] == role:
            halves.setdefault(_half(strip), []).append(strip)
    if not halves:
        raise ValueError(f"no strips of role {role}")
    values = [tapped_track(part) for part in halves.values()]
    return 1 / sum(1 / value for value in values)


def common_base_track(strips):
    """Inductance in H between the common-base bases and R1: the tapped tracks and the route to R1."""
    route = sum(self_inductance(strip) for strip in strips if strip["role"] == "common-base track to R1")
    if route == 0:
        raise ValueError("no route from the common-base track to R1")
    return shared_track(strips, "common-base track") + route


def summary(strips):
    """The estimates that the benches and the design review use, in H."""
    emitter = emitters(strips)
    outputs = {unit: value for unit, value in emitter.items() if unit.startswith("output")}
    return {"emitter_min": min(outputs.values()), "emitter_max": max(outputs.values()),
            "emitter": emitter,
            "output_bus": tapped_track([strip for strip in strips if strip["role"] == "output bus"]),
            "input_bus": shared_track(strips, "input bus"),
            "input_feed": sum(self_inductance(strip) for strip in strips if strip["role"] == "input feed"),
            "common_base_track": common_base_track(strips)}
