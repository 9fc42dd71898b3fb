"""Phase interpolator code decode"""
import numbers

SLICES = 14
QUADRANTS = 4
CODES = 46
PERIOD_PS = 250.0


def _check(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"phase code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"phase code {code} is outside 0..{CODES - 1}")
    return int(code)


def decode(code):
    """Quadrant select (one-hot, sel0 first) and slice weights (w0 first) for one code."""
    code = _check(code)
    quadrant = (code // SLICES) % QUADRANTS
    step = code % SLICES
    sel = [1 if index == quadrant else 0 for index in range(QUADRANTS)]
    weights = [1 if index < step else 0 for index in range(SLICES)]
    return sel, weights


def nominal_delay_ps(code):
    """Delay of a code over code 0, a quarter period per 14 codes."""
    return _check(code) * (PERIOD_PS / 2) / (2 * SLICES)
