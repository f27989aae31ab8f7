# ============================================================================
# test_mismatch.py    DAC step and slicer bank figures
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import mismatch  # noqa: E402
from rxbench.mismatch import MismatchError  # noqa: E402


# ----------------------------------------------------------------------------
# DAC step
# ----------------------------------------------------------------------------

def _power_law(currents, exponent=0.83):
    return [500e6 * (current / 30e-6) ** exponent for current in currents]


def test_ring_fit_known_slope_in_any_order():
    currents = [30e-6, 45e-6, 60e-6]
    fit = mismatch.ring_fit(_power_law(currents), currents)
    assert mismatch.ring_slope(fit, 40e-6) == pytest.approx(0.83)
    order = [2, 0, 1]
    shuffled = mismatch.ring_fit([_power_law(currents)[k] for k in order], [currents[k] for k in order])
    assert mismatch.ring_slope(shuffled, 50e-6) == pytest.approx(0.83)


def test_ring_fit_follows_a_bending_slope():
    # ln f = 0.5 ln I + 0.05 (ln I)^2 in units of 30 uA, so the slope is 0.5 + 0.1 ln(I / 30 uA)
    currents = np.array([30e-6, 45e-6, 60e-6])
    x = np.log(currents / 30e-6)
    fit = mismatch.ring_fit(np.exp(0.5 * x + 0.05 * x ** 2) * 500e6, currents)
    assert mismatch.ring_slope(fit, 30e-6) == pytest.approx(0.5)
    assert mismatch.ring_slope(fit, 60e-6) == pytest.approx(0.5 + 0.1 * np.log(2))


@pytest.mark.parametrize("frequencies, currents", [
    ([500e6, 550e6, 600e6], [40e-6, 40e-6, 50e-6]),
    ([500e6, 550e6, 600e6], [40e-6, -45e-6, 50e-6]),
    ([500e6, 550e6, float("nan")], [40e-6, 45e-6, 50e-6]),
    ([500e6, 600e6], [40e-6, 50e-6]),
    ([600e6, 550e6, 500e6], [40e-6, 45e-6, 50e-6]),
])
def test_ring_fit_rejects_garbled_input(frequencies, currents):
    with pytest.raises(MismatchError):
        mismatch.ring_fit(frequencies, currents)


def test_frequency_steps_follow_the_fit():
    fit = np.array([0.0, 0.5, 0.0])
    currents = 30e-6 * 1.02 ** np.arange(5)
    steps = mismatch.frequency_steps(currents, fit)
    assert steps == pytest.approx([100 * (1.02 ** 0.5 - 1)] * 4)
    uneven = mismatch.frequency_steps([10.0, 11.0, 11.0, 12.1], np.array([0.0, 1.0, 0.0]))
    assert uneven == pytest.approx([10.0, 0.0, 10.0])


def test_frequency_steps_keep_the_sign_of_a_falling_step():
    steps = mismatch.frequency_steps([10.0, 9.0], np.array([0.0, 1.0, 0.0]))
    assert steps == pytest.approx([-10.0])


def test_frequency_steps_reject_garbled_input():
    fit = np.array([0.0, 0.8, 0.0])
    with pytest.raises(MismatchError):
        mismatch.frequency_steps([10.0, 0.0, 11.0], fit)
    with pytest.raises(MismatchError):
        mismatch.frequency_steps([10.0], fit)


def test_held_line_interpolates_between_the_codes_around():
    assert mismatch.held_line(8, (0, 16, 31)) == "let held = $vt_c00 + ($vt_c16 - $vt_c00) * (8 - 0) / 16"
    assert mismatch.held_line(20, (0, 16, 31)) == "let held = $vt_c16 + ($vt_c31 - $vt_c16) * (20 - 16) / 15"
    assert mismatch.held_line(31, (31, 0, 16)).startswith("let held = $vt_c16 + ($vt_c31")
    with pytest.raises(MismatchError):
        mismatch.held_line(3, (8, 8))


def test_largest_magnitude_in_either_order_and_sign():
    assert mismatch.largest_magnitude([-3e-3, 2e-3]) == pytest.approx(3e-3)
    assert mismatch.largest_magnitude([2e-3, -3e-3]) == pytest.approx(3e-3)
    assert mismatch.largest_magnitude([3e-3, -2e-3]) == pytest.approx(3e-3)
    with pytest.raises(MismatchError):
        mismatch.largest_magnitude([])
    with pytest.raises(MismatchError):
        mismatch.largest_magnitude([1e-3, float("nan")])


def test_dac_body_holds_two_transients_and_every_code():
    body = mismatch.dac_body(1.8)
    assert body.count("tran 1p") == 3
    assert body.count("\nop\n") == mismatch.CODES
    assert "print itail_c31" in body
    # the DAC is read at its ports only
    assert "xdac." not in body.lower()


# ----------------------------------------------------------------------------
# Slicer bank
# ----------------------------------------------------------------------------

def _bisection_echo(unit, threshold, span=0.08, steps=10):
    """Lines a bank run prints for one slicer whose threshold is known."""
    lines = []
    for sign in (-1, 1):
        low, high = -span, span
        for step in range(steps + 2):
            probe = low if step == 0 else high if step == 1 else (low + high) / 2
            difference = 1.0 if probe > threshold else -1.0
            lines.append(f"unit{unit} bisect {sign} {step} {probe:.6g} {difference:g}")
            if step > 1:
                if difference > 0:
                    high = probe
                else:
                    low = probe
    return lines


def test_bank_offsets_known_answer_per_unit():
    text = "\n".join(_bisection_echo(0, 0.004) + _bisection_echo(1, -0.0123) + ["noise line"])
    offsets = mismatch.bank_offsets(text, count=2)
    assert offsets[0] == pytest.approx(0.004, abs=2e-4)
    assert offsets[1] == pytest.approx(-0.0123, abs=2e-4)


def test_bank_offsets_keep_units_apart():
    text = "\n".join(_bisection_echo(1, 0.02) + _bisection_echo(0, -0.02))
    offsets = mismatch.bank_offsets(text, count=2)
    assert offsets[0] < 0 < offsets[1]


def test_bank_offsets_fail_on_a_missing_or_out_of_range_unit():
    with pytest.raises(MismatchError):
        mismatch.bank_offsets("\n".join(_bisection_echo(0, 0.004)), count=2)
    with pytest.raises(MismatchError):
        mismatch.bank_offsets("\n".join(_bisection_echo(0, 0.1)), count=1)


def test_slicer_bank_body_has_one_bisection_per_unit():
    body = mismatch.slicer_bank_body(count=6)
    assert body.count(" slicer\n") == 6
    assert body.count("echo unit") == 6
    assert body.count("tran 4e-12") == 1
    with pytest.raises(MismatchError):
        mismatch.slicer_bank_body(count=0)
