"""PRBS generators"""

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=1):
    """Bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) from a Fibonacci LFSR."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order}; choose 7 or 31")
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("an LFSR seed of zero locks the register at zero")
    first, second = TAPS[order]
    bits = []
    for _ in range(count):
        feedback = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        bits.append(feedback)
        state = ((state << 1) | feedback) & mask
    return bits
