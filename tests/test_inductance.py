"""Closed-form loop inductance of strips over a plane, against answers known from other forms."""
import math

import pytest

from alpine_beacon import inductance

MU0 = 4e-7 * math.pi


def test_narrow_strip_is_a_wire_over_its_plane():
    # a flat strip of width w carries its current like a round wire of radius w/4, and a wire of
    # radius r at height h over a plane has L' = mu0/(2 pi) acosh(h/r)
    width, height = 0.1e-6, 10e-6
    wire = MU0 / (2 * math.pi) * math.acosh(height / (width / 4))
    assert inductance.self_per_length(width, height) == pytest.approx(wire, rel=1e-4)


def test_square_air_microstrip():
    # an air-filled microstrip with w = h has about 126 Ohm, so 420 nH/m, from either branch
    assert inductance.air_impedance(1e-6, 1e-6) == pytest.approx(126.0, rel=0.01)
    assert inductance.self_per_length(1e-6, 1e-6) == pytest.approx(126.0 / 299_792_458.0, rel=0.01)
    below = inductance.air_impedance(0.999e-6, 1e-6)
    above = inductance.air_impedance(1.001e-6, 1e-6)
    assert above == pytest.approx(below, rel=0.01)


def test_wider_and_lower_strips_have_less_inductance():
    assert inductance.self_per_length(4e-6, 2e-6) < inductance.self_per_length(2e-6, 2e-6)
    assert inductance.self_per_length(2e-6, 1e-6) < inductance.self_per_length(2e-6, 2e-6)


def test_mutual_term_of_two_strips():
    height = 2e-6
    # at s = 2h the two images give mu0/(4 pi) ln 2
    assert inductance.mutual_per_length(2 * height, height) == pytest.approx(MU0 / (4 * math.pi) * math.log(2), rel=1e-9)
    # far apart the coupling falls as mu0 h^2/(pi s^2)
    spacing = 200 * height
    assert inductance.mutual_per_length(spacing, height) == pytest.approx(MU0 * height**2 / (math.pi * spacing**2), rel=1e-3)
    assert inductance.mutual_per_length(4 * height, height) < inductance.mutual_per_length(2 * height, height)


def test_strip_with_neighbours_in_phase():
    width, height, length = 3e-6, 2e-6, 60e-6
    alone = inductance.strip(width, height, length)
    assert alone == pytest.approx(inductance.self_per_length(width, height) * length, rel=1e-12)
    both = inductance.strip(width, height, length, neighbours=(10e-6, 20e-6))
    added = (inductance.mutual_per_length(10e-6, height) + inductance.mutual_per_length(20e-6, height)) * length
    assert both - alone == pytest.approx(added, rel=1e-9)


@pytest.mark.parametrize("bad", [0, -1e-6, float("nan"), float("inf"), "2u", None])
def test_lengths_must_be_positive_numbers(bad):
    with pytest.raises(ValueError):
        inductance.self_per_length(bad, 1e-6)
    with pytest.raises(ValueError):
        inductance.mutual_per_length(bad, 1e-6)
    with pytest.raises(ValueError):
        inductance.strip(1e-6, 1e-6, bad)
