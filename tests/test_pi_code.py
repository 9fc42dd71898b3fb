"""Phase interpolator code decode"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import pi_code  # noqa: E402


# Check codes at the quadrant edges
@pytest.mark.parametrize("code, sel, slices", [
    (0, [1, 0, 0, 0], 0),
    (13, [1, 0, 0, 0], 13),
    (14, [0, 1, 0, 0], 0),
    (27, [0, 1, 0, 0], 13),
    (28, [0, 0, 1, 0], 0),
    (31, [0, 0, 1, 0], 3),
    (45, [0, 0, 0, 1], 3),
])
def test_known_codes(code, sel, slices):
    got_sel, weights = pi_code.decode(code)
    print(f"code {code}: sel {got_sel} weights {weights}")
    assert got_sel == sel
    assert weights == [1] * slices + [0] * (14 - slices)


# Check that slices move one at a time toward the next phase
def test_slices_monotonic():
    for code in range(45):
        sel, weights = pi_code.decode(code)
        next_sel, next_weights = pi_code.decode(code + 1)
        if sel == next_sel:
            assert sum(next_weights) == sum(weights) + 1
            assert all(b >= a for a, b in zip(weights, next_weights))
        else:
            assert sum(weights) == 13 and sum(next_weights) == 0
            assert next_sel.index(1) == (sel.index(1) + 1) % 4


# Check the nominal delay scale
def test_nominal_delay():
    assert pi_code.nominal_delay_ps(0) == 0
    assert pi_code.nominal_delay_ps(28) == pytest.approx(125.0)
    assert pi_code.nominal_delay_ps(31) == pytest.approx(138.39, abs=0.01)
    assert pi_code.nominal_delay_ps(14) < pi_code.nominal_delay_ps(15)


# Reject codes outside the range or not integers
@pytest.mark.parametrize("code", [-1, 46, 100, 2.0, 3.5, "5", None, True])
def test_bad_codes(code):
    with pytest.raises(ValueError):
        pi_code.decode(code)
    with pytest.raises(ValueError):
        pi_code.nominal_delay_ps(code)
