"""Power level decode"""

LEVELS = 15

# Level 1 to 15 onto the six-bit drive word, chosen from the measured first lobe
# (model/tables/tx_drv_<corner>.json). The top words give 1.1 to 1.2 times a level
# because the lobe nears VDD x M / Ltx there, and the bottom ones are as fine as
# one word allows (word 1 to 2 is 1.7 times).
DRIVE = (1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 16, 22, 30, 42, 63)


def drive_word(level):
    if not isinstance(level, int) or isinstance(level, bool) or not 1 <= level <= LEVELS:
        raise ValueError(f"power level {level!r} is not 1 to {LEVELS}")
    return DRIVE[level - 1]
