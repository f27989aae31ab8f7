# ============================================================================
# test_ber_log.py    log-domain vote and centre error rates
# ============================================================================
import math
import sys
from itertools import permutations
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ber  # noqa: E402

BITS     = np.array([1, 0, 1, 1, 0, 0, 1, 0])
INSTANTS = (0.3, 0.5, 0.7)    # early, centre and late, UI after the crossing


class Eye:
    """Stand-in pulse whose level (V) is level(index, offset), signed by the bit."""

    def __init__(self, level):
        self.level = level

    def on(self, bits):
        bits = np.asarray(bits)
        return SimpleNamespace(sample=lambda index, offset: (2.0 * bits[index] - 1)
                               * self.level(index, np.asarray(offset, dtype=float)))


def lane_result(bits=BITS):
    bits = np.asarray(bits)
    return SimpleNamespace(bits=bits, sampled=np.arange(len(bits)),
                           offsets_ui=np.tile(INSTANTS, (len(bits), 1)))


def linear_eye(margin_mv, slope_mv_per_ui):
    return Eye(lambda index, offset: (margin_mv - slope_mv_per_ui * (offset - 0.5)) / 1e3)


def column_eye(margins_mv):
    return Eye(lambda index, offset: np.interp(offset, INSTANTS, margins_mv) / 1e3)


# ----------------------------------------------------------------------------
# Closed-form tails
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("margin_mv, depth", [(85.0, -15), (325.0, -200)])
def test_centre_follows_closed_form_tail(margin_mv, depth):
    # A linear eye under Gaussian jitter is one Gaussian of both sigmas.
    noise_mv, slope, jitter_ui = 4.0, 500.0, 0.02
    expected = ber.gaussian_tail_log10(margin_mv, math.hypot(noise_mv, slope * jitter_ui))
    _, centre = ber.vote_log10(linear_eye(margin_mv, slope), lane_result(), 0, 0.0,
                               noise_mv, jitter_ui)
    assert expected == pytest.approx(depth, abs=1.0)
    assert centre == pytest.approx(expected, abs=0.02)


def test_offset_takes_margin_from_ones():
    ones, zeros = lane_result(np.ones(8, dtype=int)), lane_result(np.zeros(8, dtype=int))
    eye = linear_eye(85.0, 500.0)
    _, one = ber.vote_log10(eye, ones, 0, 20.0, 4.0, 0.02)
    _, zero = ber.vote_log10(eye, zeros, 0, 20.0, 4.0, 0.02)
    assert one == pytest.approx(ber.gaussian_tail_log10(65.0, math.hypot(4.0, 10.0)), abs=0.02)
    assert zero == pytest.approx(ber.gaussian_tail_log10(105.0, math.hypot(4.0, 10.0)), abs=0.02)


def test_gaussian_tail_of_known_q():
    assert ber.gaussian_tail_log10(3.0, 1.0) == pytest.approx(math.log10(1.349898e-3), abs=1e-6)
    assert ber.gaussian_tail_log10(-3.0, 1.0) == pytest.approx(math.log10(1 - 1.349898e-3),
                                                               abs=1e-8)

    # asymptotic series of Q(30)
    x = 30.0
    series = 1 - 1 / x ** 2 + 3 / x ** 4 - 15 / x ** 6 + 105 / x ** 8
    deep = (-x ** 2 / 2 - math.log(x * math.sqrt(2 * math.pi) / series)) / math.log(10)
    assert ber.gaussian_tail_log10(60.0, 2.0) == pytest.approx(deep, abs=1e-9)


# ----------------------------------------------------------------------------
# Without jitter
# ----------------------------------------------------------------------------
def test_no_jitter_is_the_slicer_tail():
    vote, centre = ber.vote_log10(column_eye((60.0, 60.0, 60.0)), lane_result(), 0, 0.0, 2.0, 0.0)
    tail = ber.gaussian_tail_log10(60.0, 2.0)
    assert centre == pytest.approx(tail, abs=1e-9)
    assert vote == pytest.approx(math.log10(3) + 2 * tail, abs=1e-9)


def test_vote_of_three_alike():
    vote, centre = ber.vote_log10(column_eye((6.0, 6.0, 6.0)), lane_result(), 0, 0.0, 2.0, 0.0)
    p = 0.5 * math.erfc(3 / math.sqrt(2))
    assert centre == pytest.approx(math.log10(p), abs=1e-9)
    assert vote == pytest.approx(math.log10(3 * p ** 2 - 2 * p ** 3), abs=1e-9)


# ----------------------------------------------------------------------------
# Vote against the centre slicer
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("margins_mv", [(60.0, 40.0, 50.0), (50.0, 40.0, 60.0)])
def test_wider_outer_samples_lower_the_vote(margins_mv):
    vote, centre = ber.vote_log10(column_eye(margins_mv), lane_result(), 0, 0.0, 4.0, 0.0)
    e, c, l = (math.log(10) * ber.gaussian_tail_log10(m, 4.0) for m in margins_mv)
    expected = np.logaddexp(np.logaddexp(e + c, e + l), c + l) / math.log(10)
    assert centre == pytest.approx(c / math.log(10), abs=1e-9)
    assert vote == pytest.approx(expected, abs=1e-9)
    assert vote < centre - 20


def test_vote_below_centre_under_jitter():
    eye = Eye(lambda index, offset: (40.0 + 500.0 * np.abs(offset - 0.5)) / 1e3)
    vote, centre = ber.vote_log10(eye, lane_result(), 0, 0.0, 4.0, 0.02)
    assert centre < ber.gaussian_tail_log10(40.0, 4.0)
    assert vote < centre - 20


# ----------------------------------------------------------------------------
# Order, reach and inputs
# ----------------------------------------------------------------------------
def test_log_vote_in_any_order():
    chances = (1e-3, 2e-4, 5e-2)
    for order in permutations(chances):
        assert ber.log_vote_wrong(*np.log(order)) == pytest.approx(
            math.log(ber.vote_wrong(*order)), rel=1e-12)
    assert ber.log_vote_wrong(0.0, 0.0, 0.0) == pytest.approx(0.0, abs=1e-15)
    assert ber.log_vote_wrong(0.0, -np.inf, -np.inf) == -np.inf


@pytest.mark.parametrize("first, second", [(30.0, 40.0), (40.0, 30.0)])
def test_mean_over_bits_in_any_order(first, second):
    eye = Eye(lambda index, offset: np.where(index % 2 == 0, first, second) / 1e3)
    _, centre = ber.vote_log10(eye, lane_result(), 0, 0.0, 2.0, 0.0)
    expected = 0.5 * (0.5 * math.erfc(15 / math.sqrt(2)) + 0.5 * math.erfc(20 / math.sqrt(2)))
    assert centre == pytest.approx(math.log10(expected), abs=1e-9)


def test_start_skips_bits():
    eye = Eye(lambda index, offset: np.where(index < 4, 10.0, 40.0) / 1e3)
    _, centre = ber.vote_log10(eye, lane_result(), 4, 0.0, 2.0, 0.0)
    assert centre == pytest.approx(ber.gaussian_tail_log10(40.0, 2.0), abs=1e-9)


@pytest.mark.parametrize("slope", [500.0, -500.0])
def test_short_reach_raises(slope):
    # The integrand peaks 0.56 UI out, on the side the eye falls towards.
    with pytest.raises(ber.BerError, match="largest term"):
        ber.vote_log10(linear_eye(325.0, slope), lane_result(), 0, 0.0, 4.0, 0.02, reach_ui=0.4)


@pytest.mark.parametrize("slope", [100.0, -100.0])
def test_wide_jitter_past_the_reach_raises(slope):
    # The peak lies 0.6 UI out, inside the reach, but its flank runs past the edge.
    eye = linear_eye(70.0, slope)
    with pytest.raises(ber.BerError, match="keeps"):
        ber.vote_log10(eye, lane_result(), 0, 0.0, 4.0, 0.1)
    _, centre = ber.vote_log10(eye, lane_result(), 0, 0.0, 4.0, 0.1, reach_ui=1.5)
    assert centre == pytest.approx(ber.gaussian_tail_log10(70.0, math.hypot(4.0, 10.0)), abs=0.02)


@pytest.mark.parametrize("offset_mv, noise_mv, jitter_ui", [
    (float("nan"), 4.0, 0.02),
    (0.0, float("nan"), 0.02),
    (0.0, -1.0, 0.02),
    (0.0, 4.0, float("nan")),
    (0.0, 4.0, -0.01),
])
def test_bad_inputs_raise(offset_mv, noise_mv, jitter_ui):
    with pytest.raises(ber.BerError):
        ber.vote_log10(linear_eye(85.0, 500.0), lane_result(), 0, offset_mv, noise_mv, jitter_ui)
