"""Power level decode"""

# Level 1 to 15 onto the six-bit drive word, about 1.25 times a level
DRIVE = (2, 3, 4, 5, 7, 8, 11, 13, 17, 21, 26, 32, 40, 50, 63)


def drive_word(level):
    if not isinstance(level, int) or not 1 <= level <= 15:
        raise ValueError(f"power level {level!r} is not 1 to 15")
    return DRIVE[level - 1]
