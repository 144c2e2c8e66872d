"""Loop inductance of wiring over its return plane, in closed form.

A strip of width w at height h over a plane returns its current in the plane beneath it. Its
inductance per unit length is that of the air-filled microstrip, L' = Z0_air / c0, with Hammerstad's
impedance of the air line:

    w/h <= 1:  Z0_air = 60 ln(8h/w + w/(4h))
    w/h >= 1:  Z0_air = 120 pi / (w/h + 1.393 + 0.667 ln(w/h + 1.444))

Two parallel strips at centre distance s over the same plane couple through the flux between each
and the other's image, M' = mu0/(4 pi) ln(1 + (2h/s)^2), the thin-wire form, good for s of a few h and
more. A strip carrying the same current as n neighbours at distances s_k sees L' + sum M'_k.

Lengths are multiplied in, so end effects are left out: a strip is taken as long against h.
"""
import math

MU0 = 4e-7 * math.pi
C0 = 299_792_458.0
ETA0 = MU0 * C0


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite length, not {value!r}")


def air_impedance(width, height):
    """Hammerstad's characteristic impedance in Ohm of a strip in air over a plane."""
    _positive(width=width, height=height)
    ratio = width / height
    if ratio <= 1:
        return ETA0 / (2 * math.pi) * math.log(8 / ratio + ratio / 4)
    return ETA0 / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))


def self_per_length(width, height):
    """Loop inductance per unit length in H/m of a strip over its return plane."""
    return air_impedance(width, height) / C0


def mutual_per_length(spacing, height):
    """Mutual inductance per unit length in H/m of two parallel strips over one plane."""
    _positive(spacing=spacing, height=height)
    return MU0 / (4 * math.pi) * math.log(1 + (2 * height / spacing) ** 2)


def strip(width, height, length, neighbours=()):
    """Loop inductance in H of a strip of the given length, with the in-phase current of strips
    beside it at the centre distances in neighbours, all of the same length."""
    _positive(length=length)
    per_length = self_per_length(width, height) + sum(mutual_per_length(s, height) for s in neighbours)
    return per_length * length
