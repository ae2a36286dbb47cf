import numpy as np
import pytest

from lowrad import snm

VDD = 1.8


def ramp_inverter(low, high, points=181):
    """Ideal inverter: VDD up to low, a straight fall to 0 at high, then 0."""
    x = np.union1d(np.linspace(0.0, VDD, points), [low, high])
    return x, np.interp(x, [0.0, low, high, VDD], [VDD, VDD, 0.0, 0.0])


def tanh_inverter(trip, gain, points=4001):
    x = np.linspace(0.0, VDD, points)
    return x, VDD / 2 * (1 - np.tanh(2 * gain * (x - trip) / VDD))


def mirrored(x, y):
    # point reflection through (VDD/2, VDD/2), which swaps the lobes
    return VDD - x[::-1], VDD - y[::-1]


def brute_force(curve_b, curve_a, lobe, coarse=0.02, fine=0.001):
    """Largest square in one lobe by search over square centres.

    The largest empty square centred on c has half the side equal to the
    least Chebyshev distance from c to any point of either curve, so no
    rotation is involved. The centre must lie inside the lobe.
    """
    def dense(x, y):
        # resample along the curve so that no two points are more than 0.5 mV apart
        length = np.concatenate([[0.0], np.cumsum(np.hypot(np.diff(x), np.diff(y)))])
        steps = np.linspace(0.0, length[-1], int(length[-1] / 5e-4) + 2)
        return np.interp(steps, length, x), np.interp(steps, length, y)

    bx, by = dense(curve_b.forced, curve_b.response)
    ay, ax = dense(curve_a.forced, curve_a.response)
    px, py = np.concatenate([bx, ax]), np.concatenate([by, ay])

    def best(cx, cy):
        below_b = cy < np.interp(cx, curve_b.forced, curve_b.response)
        right_of_a = cx > np.interp(cy, curve_a.forced, curve_a.response)
        inside = (below_b & right_of_a) if lobe == 0 else (~below_b & ~right_of_a)
        cx, cy = cx[inside], cy[inside]
        half = np.empty(cx.size)
        for start in range(0, cx.size, 256):
            part = slice(start, start + 256)
            distance = np.maximum(np.abs(px[None, :] - cx[part, None]),
                                  np.abs(py[None, :] - cy[part, None]))
            half[part] = distance.min(axis=1)
        index = int(np.argmax(half))
        return 2 * half[index], cx[index], cy[index]

    grid = np.arange(coarse / 2, VDD, coarse)
    cx, cy = np.meshgrid(grid, grid)
    side, x0, y0 = best(cx.ravel(), cy.ravel())
    local = np.arange(-coarse, coarse, fine)
    cx, cy = np.meshgrid(x0 + local, y0 + local)
    side, _, _ = best(cx.ravel(), cy.ravel())
    return side


# Hand calculation for ramp inverters: curve b falls from 0.6 to 1.2 V
# (qb = 3.6 - 3 q) and curve a from 0.9 to 1.1 V (q = 9.9 - 9 qb). A square's
# lower-left and upper-right corners lie on one line q - qb = c.
#
# Lobe q = 0: the upper corner is on b at q = (3.6 + c) / 4 and the lower one
# on a at q = (9.9 + 9 c) / 10, so the side is -0.09 - 0.65 c and grows as c
# falls, until the lower corner reaches a's kink at (0, 1.1), c = -1.1.
# Beyond it the side shrinks again. Side 0.625 V, square [0, 0.625] x [1.1, 1.725].
#
# Lobe q = 1: the lower corner is on b at q = (3.6 + c) / 4 and the upper one
# on a at q = (9.9 + 9 c) / 10, so the side is 0.09 + 0.65 c, up to a's kink
# at (1.8, 0.9), c = 0.9. Side 0.675 V, lower corner at (1.125, 0.225).
HAND_Q0 = 0.625
HAND_Q1 = 0.675


def hand_pair():
    return (snm.transfer_curve(*ramp_inverter(0.6, 1.2)),
            snm.transfer_curve(*ramp_inverter(0.9, 1.1)))


def test_ramp_inverters_match_hand_calculation():
    curve_b, curve_a = hand_pair()
    lobe_q0, lobe_q1 = snm.lobes(curve_b, curve_a)
    assert lobe_q0.side == pytest.approx(HAND_Q0, rel=0.01)
    assert lobe_q1.side == pytest.approx(HAND_Q1, rel=0.01)
    assert lobe_q0.corner == pytest.approx((0.0, 1.1), abs=1e-6)
    assert lobe_q1.corner == pytest.approx((1.125, 0.225), abs=1e-6)
    assert snm.margin(curve_b, curve_a) == pytest.approx(HAND_Q0, rel=0.01)


def test_equal_ramp_inverters():
    # both fall from 0.6 to 1.2 V: the square is [0, 0.6] x [1.2, 1.8]
    curve = snm.transfer_curve(*ramp_inverter(0.6, 1.2))
    lobe_q0, lobe_q1 = snm.lobes(curve, curve)
    assert lobe_q0.side == pytest.approx(0.6, rel=0.01)
    assert lobe_q1.side == pytest.approx(0.6, rel=0.01)


def test_swapped_curves_take_the_smaller_lobe():
    curve_b, curve_a = hand_pair()
    lobe_q0, lobe_q1 = snm.lobes(curve_a, curve_b)
    assert lobe_q0.side == pytest.approx(HAND_Q1, rel=0.01)
    assert lobe_q1.side == pytest.approx(HAND_Q0, rel=0.01)
    assert snm.margin(curve_a, curve_b) == pytest.approx(HAND_Q0, rel=0.01)


def test_mirrored_curves_take_the_smaller_lobe():
    curve_b = snm.transfer_curve(*mirrored(*ramp_inverter(0.6, 1.2)))
    curve_a = snm.transfer_curve(*mirrored(*ramp_inverter(0.9, 1.1)))
    lobe_q0, lobe_q1 = snm.lobes(curve_b, curve_a)
    assert lobe_q0.side == pytest.approx(HAND_Q1, rel=0.01)
    assert lobe_q1.side == pytest.approx(HAND_Q0, rel=0.01)
    assert snm.margin(curve_b, curve_a) == pytest.approx(HAND_Q0, rel=0.01)


def test_falling_sweep_gives_the_same_curve():
    x, y = ramp_inverter(0.6, 1.2)
    rising = snm.transfer_curve(x, y)
    falling = snm.transfer_curve(x[::-1], y[::-1])
    assert np.array_equal(rising.forced, falling.forced)
    assert np.array_equal(rising.response, falling.response)


def test_brute_force_agrees_on_tanh_inverters():
    curve_b = snm.transfer_curve(*tanh_inverter(0.85, 4.0))
    curve_a = snm.transfer_curve(*tanh_inverter(0.97, 6.0))
    lobe_q0, lobe_q1 = snm.lobes(curve_b, curve_a)
    assert lobe_q0.side != pytest.approx(lobe_q1.side, rel=0.02)
    assert lobe_q0.side == pytest.approx(brute_force(curve_b, curve_a, 0), rel=0.01)
    assert lobe_q1.side == pytest.approx(brute_force(curve_b, curve_a, 1), rel=0.01)


def test_monostable_pair_has_a_zero_lobe():
    # b trips at 0.3 V and a at 1.5 V: only q = 1 survives
    curve_b = snm.transfer_curve(*tanh_inverter(0.3, 6.0))
    curve_a = snm.transfer_curve(*tanh_inverter(1.5, 6.0))
    lobe_q0, lobe_q1 = snm.lobes(curve_b, curve_a)
    assert lobe_q0.side < 0.01
    assert lobe_q1.side > 0.5


def test_non_monotonic_curve_fails():
    x, y = tanh_inverter(0.9, 4.0)
    y = y + 0.3 * np.exp(-((x - 1.4) / 0.05) ** 2)
    with pytest.raises(snm.SnmError, match="not monotonic"):
        snm.transfer_curve(x, y)


def test_nan_fails():
    x, y = tanh_inverter(0.9, 4.0)
    y[100] = np.nan
    with pytest.raises(snm.SnmError, match="NaN"):
        snm.transfer_curve(x, y)


def test_unequal_sweep_lengths_fail():
    x, y = tanh_inverter(0.9, 4.0)
    with pytest.raises(snm.SnmError, match="forced points"):
        snm.transfer_curve(x, y[:-1])


def test_repeated_forced_value_fails():
    x, y = tanh_inverter(0.9, 4.0)
    x[10] = x[9]
    with pytest.raises(snm.SnmError, match="strictly monotonic"):
        snm.transfer_curve(x, y)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(snm.SnmError, match="not found"):
        snm.read_sweep(tmp_path / "dc_q.txt")


def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "dc_q.txt"
    path.write_text(" v-sweep  v(q)  v(qb)\n 0.0 0.0 1.8\n 0.9 0.9 0.7\n 1.8 1.8 0.0\n")
    table = snm.read_sweep(path)
    assert list(table) == ["v-sweep", "v(q)", "v(qb)"]
    assert table["v(qb)"] == pytest.approx([1.8, 0.7, 0.0])


@pytest.mark.parametrize("text, message", [
    (" v-sweep  v(q)  v(qb)\n 0.0 0.0 1.8\n 0.9 0.9\n", "values under"),
    (" v-sweep  v(q)  v(qb)\n 0.0 0.0 nan\n 0.9 0.9 0.7\n", "NaN"),
    (" v-sweep  v(q)  v(qb)\n", "no data"),
])
def test_garbled_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "dc_q.txt"
    path.write_text(text)
    with pytest.raises(snm.SnmError, match=message):
        snm.read_sweep(path)
