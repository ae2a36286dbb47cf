"""Butterfly curves of a latch and the largest square in each lobe."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT2 = math.sqrt(2.0)


class SnmError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    """Half-cell transfer curve: the response of one node while the other is forced."""

    forced: np.ndarray
    response: np.ndarray


@dataclass(frozen=True)
class Square:
    """Largest square in one lobe, with its lower-left corner in (q, qb)."""

    side: float
    corner: tuple


def transfer_curve(forced, response, name="curve", rise_tolerance=0.01):
    """Check one swept curve and return it ordered by the forced voltage.

    The response must fall as the forced node rises. Rises up to rise_tolerance
    times the forced span are taken as simulator noise and flattened, because
    the rotated frame needs a strictly falling curve.
    """
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if forced.ndim != 1 or response.ndim != 1:
        raise SnmError(f"{name}: a sweep must be one-dimensional")
    if forced.size != response.size:
        raise SnmError(f"{name}: {forced.size} forced points against {response.size} responses")
    if forced.size < 3:
        raise SnmError(f"{name}: only {forced.size} points")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise SnmError(f"{name}: NaN or infinite values in the sweep")

    if forced[-1] < forced[0]:
        forced, response = forced[::-1], response[::-1]
    if np.any(np.diff(forced) <= 0):
        raise SnmError(f"{name}: the forced voltage is not strictly monotonic")

    span = forced[-1] - forced[0]
    floor = np.minimum.accumulate(response)
    worst = float(np.max(response - floor))
    if worst > rise_tolerance * span:
        where = float(forced[np.argmax(response - floor)])
        raise SnmError(f"{name}: not monotonic, the response rises by {worst:.4g} V "
                       f"near {where:.4g} V")
    return Curve(forced, floor)


def _rotated(x, y):
    # 45 degree rotation, u along the anti-diagonal, v along the diagonal
    return (x - y) / ROOT2, (x + y) / ROOT2


def _unrotated(u, v):
    return (u + v) / ROOT2, (v - u) / ROOT2


def lobes(curve_b, curve_a):
    """Largest squares in the two lobes of the butterfly.

    curve_b is qb while q is forced, curve_a is q while qb is forced. Returns
    the squares of the lobe holding q = 0 and of the lobe holding q = 1.
    """
    # Both curves in the (q, qb) plane, then rotated; u rises along each
    u_b, v_b = _rotated(curve_b.forced, curve_b.response)
    u_a, v_a = _rotated(curve_a.response[::-1], curve_a.forced[::-1])

    low = max(u_b[0], u_a[0])
    high = min(u_b[-1], u_a[-1])
    if high <= low:
        raise SnmError("the two curves do not overlap")
    u = np.union1d(u_b, u_a)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_b, v_b) - np.interp(u, u_a, v_a)

    # A square's diagonal lies along v, so its side is the gap over sqrt 2.
    # In the q = 0 lobe curve b lies above curve a, in the q = 1 lobe below it.
    squares = []
    for sign, lower in ((1.0, (u_a, v_a)), (-1.0, (u_b, v_b))):
        index = int(np.argmax(sign * gap))
        diagonal = max(0.0, float(sign * gap[index]))
        corner = _unrotated(u[index], float(np.interp(u[index], *lower)))
        squares.append(Square(diagonal / ROOT2, (float(corner[0]), float(corner[1]))))
    return squares[0], squares[1]


def margin(curve_b, curve_a):
    """Noise margin of the butterfly: the smaller lobe's square, in volts."""
    return min(square.side for square in lobes(curve_b, curve_a))


def read_sweep(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"sweep file not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SnmError(f"{path}: no data")
    names = lines[0]
    rows = lines[1:]
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise SnmError(f"{path}:{number}: {len(row)} values under {len(names)} names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise SnmError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise SnmError(f"{path}: NaN or infinite values")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}
