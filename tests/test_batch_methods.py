import pytest

from tools import batch_methods as methods

NAMES = methods.DELAYS + methods.ENERGIES + methods.CAPACITANCES


def point(**changes):
    values = {name: 0.2 for name in NAMES}
    values.update(changes)
    return values


def test_worst_just_past_the_allowance():
    reference = {(0, 0): point(), (1, 1): point()}
    # 1 % of 0.2 ns is 2 ps, above the 1 ps floor
    found = methods.worst(reference, {(0, 0): point(cell_rise=0.2021), (1, 1): point()})
    assert found["delay and slew"][2] > 1 and found["delay and slew"][3:] == ((0, 0), "cell_rise")
    found = methods.worst(reference, {(0, 0): point(cell_rise=0.2019), (1, 1): point()})
    assert found["delay and slew"][2] < 1


@pytest.mark.parametrize("first, second", [((0, 0), (1, 1)), ((1, 1), (0, 0))])
def test_worst_picks_the_larger_in_either_order(first, second):
    reference = {first: point(), second: point()}
    trial = {first: point(rise_power=0.201), second: point(rise_power=0.203)}
    assert methods.worst(reference, trial)["energy"][3] == second


def test_worst_refuses_a_missing_point():
    with pytest.raises(KeyError):
        methods.worst({(0, 0): point(), (1, 1): point()}, {(0, 0): point()})
