"""PRBS generator tests"""
import itertools

import pytest

from lane.prbs import prbs


def longest_run(bits, value):
    return max(len(list(group)) for key, group in itertools.groupby(bits) if key == value)


def test_prbs7_period_and_balance():
    bits = prbs(7, 254, seed=0x5A)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert longest_run(bits[:127] * 2, 1) == 7 and longest_run(bits[:127] * 2, 0) == 6


def test_prbs31_balance_over_window():
    bits = prbs(31, 4000, seed=0x2545F491)
    assert 1900 < sum(bits) < 2100
    assert longest_run(bits, 0) < 31


def test_seeds_give_other_phases():
    assert prbs(7, 127, seed=1) != prbs(7, 127, seed=2)


@pytest.mark.parametrize("order, seed", [(9, 1), (7, 0), (7, 128)])
def test_bad_order_or_seed_fails(order, seed):
    with pytest.raises(ValueError):
        prbs(order, 10, seed=seed)
