# ----------------------------------------------------------------------------
# test_tail.py    Known answers for the tail pulse figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bobsled import tail
from bobsled.chain import unit_figures
from bobsled.tail import TailError

TIME = np.linspace(0, 2e-9, 20001)

# a Gaussian keeps erfc(sqrt(ln 20)) of its charge below 5 % of its peak
GAUSS_OUTSIDE = math.erfc(math.sqrt(math.log(20)))


def gaussian(centre, fwhm, peak=6e-3):
    sigma = fwhm / (2 * math.sqrt(2 * math.log(2)))
    return peak * np.exp(-(TIME - centre) ** 2 / (2 * sigma**2))


def step(edge):
    return (TIME >= edge).astype(float)


# ----------------------------------------------------------------------------
# Width
# ----------------------------------------------------------------------------

def test_full_width_of_a_gaussian_pulse():
    peak, width = tail.full_width(TIME, gaussian(1e-9, 85e-12), 0, 2e-9)
    assert peak == pytest.approx(6e-3, rel=1e-3)
    assert width == pytest.approx(85e-12, rel=0.002)


def test_full_width_tells_half_from_double():
    _, narrow = tail.full_width(TIME, gaussian(1e-9, 42.5e-12), 0, 2e-9)
    _, wide = tail.full_width(TIME, gaussian(1e-9, 170e-12), 0, 2e-9)
    assert narrow == pytest.approx(42.5e-12, rel=0.005)
    assert wide == pytest.approx(170e-12, rel=0.005)


def test_full_width_fails_on_a_pulse_cut_by_the_window():
    with pytest.raises(TailError):
        tail.full_width(TIME, gaussian(1e-9, 85e-12), 1e-9, 2e-9)
    with pytest.raises(TailError):
        tail.full_width(TIME, 0 * TIME, 0, 2e-9)
    with pytest.raises(TailError):
        tail.full_width(TIME, gaussian(1e-9, 85e-12), 0, 3e-9)


# ----------------------------------------------------------------------------
# Steering
# ----------------------------------------------------------------------------

def test_steering_share_follows_the_split():
    source = gaussian(1e-9, 85e-12)
    for split, expected in ((1.0e-9, 0.5), (0.97e-9, None), (1.03e-9, None)):
        outp = source * (1 - step(split))
        outn = source * step(split)
        share, outside = tail.steering(TIME, source, outp, outn, 0, 2e-9)
        if expected:
            assert share == pytest.approx(expected, abs=0.002)
        assert outside == pytest.approx(GAUSS_OUTSIDE, rel=0.01)
    early, _ = tail.steering(TIME, source, source * (1 - step(0.97e-9)), source * step(0.97e-9), 0, 2e-9)
    late, _ = tail.steering(TIME, source, source * (1 - step(1.03e-9)), source * step(1.03e-9), 0, 2e-9)
    assert early < 0.4 < 0.6 < late


def test_steering_counts_the_pair_outside_the_pulse():
    source = gaussian(1e-9, 85e-12)
    charge = np.trapezoid(source, TIME)
    # a pre-pulse of a fifth of the charge, 300 ps ahead of the source current
    pre = gaussian(0.7e-9, 85e-12, peak=1.2e-3)
    _, outside = tail.steering(TIME, source, source * (1 - step(1e-9)) + pre, source * step(1e-9), 0, 2e-9)
    assert outside == pytest.approx(np.trapezoid(pre, TIME) / charge + GAUSS_OUTSIDE, rel=0.01)
    assert outside == pytest.approx(0.2144, rel=0.01)
    # the same charge on the OUTN side after the pulse counts alike
    post = gaussian(1.3e-9, 85e-12, peak=1.2e-3)
    _, after = tail.steering(TIME, source, source * (1 - step(1e-9)), source * step(1e-9) + post, 0, 2e-9)
    assert after == pytest.approx(outside, rel=0.01)


def test_steering_fails_without_charge_or_with_bad_input():
    with pytest.raises(TailError):
        tail.steering(TIME, 0 * TIME, TIME, TIME, 0, 2e-9)
    with pytest.raises(TailError):
        tail.steering(TIME, gaussian(1e-9, 85e-12), TIME[:-1], TIME, 0, 2e-9)
    bad = gaussian(1e-9, 85e-12)
    bad[100] = np.nan
    with pytest.raises(TailError):
        tail.steering(TIME, bad, bad, bad, 0, 2e-9)


# ----------------------------------------------------------------------------
# Drain margin
# ----------------------------------------------------------------------------

def test_drain_margin_is_the_least_inside_the_pulse():
    source = gaussian(1e-9, 85e-12)
    vdsat = 0.2 + 0 * TIME
    # the drain dips to 0.26 V at the peak and to 0.1 V only far outside the half maximum
    vds = 0.3 - 0.04 * source / 6e-3
    vds[TIME < 0.5e-9] = 0.1
    assert tail.drain_margin(TIME, source, vds, vdsat, 0, 2e-9) == pytest.approx(0.06, abs=1e-4)
    assert tail.drain_margin(TIME, source, vds - 0.1, vdsat, 0, 2e-9) == pytest.approx(-0.04, abs=1e-4)


def test_crossing_offset_of_a_late_split():
    source = gaussian(1e-9, 85e-12)
    for split in (1.012e-9, 0.995e-9):
        outp = source * (1 - step(split))
        outn = source * step(split)
        offset = tail.crossing_offset(TIME, source, outp, outn, 0, 2e-9)
        assert offset == pytest.approx(split - 1e-9, abs=0.2e-12)


def test_crossing_offset_fails_when_the_halves_never_cross():
    source = gaussian(1e-9, 85e-12)
    with pytest.raises(TailError):
        tail.crossing_offset(TIME, source, source, 0 * source, 0, 2e-9)
    with pytest.raises(TailError):
        tail.crossing_offset(TIME, source, 0 * source, source, 0, 2e-9)


def test_rail_loss_adds_droop_and_bounce_at_the_peak():
    source = gaussian(1e-9, 85e-12)
    vdd = 1.2 - 0.030 * source / 6e-3
    vss = 0.012 * source / 6e-3
    assert tail.rail_loss(TIME, source, vdd, vss, 0.5e-9, 2e-9, 0.1e-9) == pytest.approx(0.042, abs=1e-5)
    # a rail that rises at the peak counts as a negative loss
    assert tail.rail_loss(TIME, source, 2.4 - vdd, 0 * TIME, 0.5e-9, 2e-9, 0.1e-9) == pytest.approx(-0.030, abs=1e-5)
    with pytest.raises(TailError):
        tail.rail_loss(TIME, source, vdd, vss, 0.5e-9, 2e-9, 3e-9)


# ----------------------------------------------------------------------------
# Figures of a unit from raw vectors
# ----------------------------------------------------------------------------

def test_unit_figures_need_every_vector():
    source = gaussian(1e-9, 85e-12)
    vectors = {"time": TIME, "cs_u0": source, "pp_u0": source * (1 - step(1e-9)),
               "pn_u0": source * step(1e-9), "vds_u0": 0.4 + 0 * TIME, "vdsat_u0": 0.2 + 0 * TIME,
               "vdd_u0": 1.2 - 0.02 * source / 6e-3, "vss_u0": 0 * TIME}
    rows = unit_figures(vectors, "u0", [0.1e-9])
    assert rows[0]["width_ps"] == pytest.approx(85, rel=0.002)
    assert rows[0]["p_share"] == pytest.approx(0.5, abs=0.002)
    assert rows[0]["drain_margin_mv"] == pytest.approx(200, abs=0.1)
    assert rows[0]["crossing_ps"] == pytest.approx(0, abs=0.2)
    assert rows[0]["rail_loss_mv"] == pytest.approx(20, abs=0.01)
    del vectors["pn_u0"]
    with pytest.raises(ValueError):
        unit_figures(vectors, "u0", [0.1e-9])
