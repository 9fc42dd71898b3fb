"""Power level decode tests"""
import pytest

from model import levels


def test_words_rise_with_the_level():
    words = [levels.drive_word(level) for level in range(1, levels.LEVELS + 1)]
    print("drive words", words)
    assert len(words) == 15
    assert all(a < b for a, b in zip(words, words[1:]))
    assert words[0] >= 1 and words[-1] == 63


@pytest.mark.parametrize("level", [0, 16, -1, 1.0, True, "3", None])
def test_rejects_levels_outside_the_register(level):
    with pytest.raises(ValueError):
        levels.drive_word(level)
