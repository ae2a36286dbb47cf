import math

import pytest

from lowrad import area


def test_design_review_case():
    # finding 12: cores of 7.7 and 3.5 um2, 1.2 um2 of ties in each tile
    whole, tie_free = area.ratios(7.7 + 1.2, 1.2, 3.5 + 1.2, 1.2)
    assert whole == pytest.approx(8.9 / 4.7, rel=1e-9)
    assert whole < 2.0 < tie_free
    assert tie_free == pytest.approx(2.2, rel=1e-9)


def test_order_of_cells_matters():
    forward = area.ratios(10.0, 1.0, 5.0, 1.0)
    backward = area.ratios(5.0, 1.0, 10.0, 1.0)
    assert forward[0] == pytest.approx(1 / backward[0])
    assert forward[1] == pytest.approx(1 / backward[1])


@pytest.mark.parametrize("values", [
    (math.nan, 1.0, 5.0, 1.0),
    (10.0, -1.0, 5.0, 1.0),
    (10.0, 1.0, 1.0, 1.0),
    (10.0, 1.0, "5", 1.0),
])
def test_bad_areas_fail(values):
    with pytest.raises(ValueError):
        area.ratios(*values)
