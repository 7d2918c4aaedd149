import math

import pytest

from meas.errors import MeasError
from meas.worst import worst

LOADS = [("10u", 62.5), ("500u", 48.0), ("100u", 55.25)]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_min_is_worst(order):
    assert worst(LOADS[::order], "min") == (48.0, "500u")
    assert worst(dict(LOADS[::order]), "min") == (48.0, "500u")


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_max_is_worst(order):
    assert worst(LOADS[::order], "max") == (62.5, "10u")
    assert worst(dict(LOADS[::order]), "max") == (62.5, "10u")


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_negative_values(order):
    values = [("ss", -3.0), ("ff", 2.0)][::order]
    assert worst(values, "min") == (-3.0, "ss")
    assert worst(values, "max") == (2.0, "ff")


def test_bad_input_fails():
    with pytest.raises(MeasError):
        worst([], "min")
    with pytest.raises(MeasError):
        worst([("a", 1.0), ("b", math.nan)], "max")
    with pytest.raises(ValueError):
        worst(LOADS, "worst")
