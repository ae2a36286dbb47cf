"""Cell areas and the area ratio, with and without the area that ties add."""

import math


def ratios(cell_area, cell_ties, reference_area, reference_ties):
    """Area ratio of a cell to the reference, whole tiles and tie-free cores."""
    values = (cell_area, cell_ties, reference_area, reference_ties)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v >= 0 for v in values):
        raise ValueError(f"areas must be finite and not negative: {values}")
    if cell_ties >= cell_area or reference_ties >= reference_area:
        raise ValueError("the ties must take less than the tile")
    whole = cell_area / reference_area
    tie_free = (cell_area - cell_ties) / (reference_area - reference_ties)
    return whole, tie_free
