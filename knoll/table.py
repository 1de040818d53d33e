import math
from bisect import bisect_right

from . import kit

# the proof's bound on delay and transition, and the shares of it used here
BOUND_PCT = 5.0
BOUND_PS = 2.0
# the proof's bound on internal energy
ENERGY_PCT = 5.0
ENERGY_FJ = 2.0
MIDPOINT_SHARE = 0.2
STEP_SHARE = 0.1


class TableError(Exception):
    pass


def bound(value_ps, share=1.0):
    """Allowed error in ps at a value in ps: the larger of the percentage and the floor."""
    return share * max(BOUND_PCT / 100.0 * abs(value_ps), BOUND_PS)


def energy_bound(value_fj, share=1.0):
    """Allowed error in fJ at an energy in fJ, of either sign."""
    return share * max(ENERGY_PCT / 100.0 * abs(value_fj), ENERGY_FJ)


def _bracket(axis, value):
    if len(axis) < 2:
        raise TableError("an axis needs two points")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise TableError(f"axis {axis} is not strictly increasing")
    if value < axis[0] or value > axis[-1]:
        raise TableError(f"{value} lies outside the axis {axis[0]} to {axis[-1]}")
    index = min(bisect_right(axis, value) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def bilinear(index_1, index_2, values, x, y):
    """Table lookup as a static timer reads it: linear in each index between its neighbours."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError("table shape does not match its indices")
    i, u = _bracket(index_1, x)
    j, v = _bracket(index_2, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def linear(index_1, values, x):
    """Lookup in a table of one index, linear between the neighbours of x."""
    if len(values) != len(index_1):
        raise TableError("table shape does not match its index")
    i, u = _bracket(index_1, x)
    return (1 - u) * values[i] + u * values[i + 1]


def centres(axis):
    """Geometric centre of every interval of an index, which never falls on an arithmetic midpoint."""
    return [math.sqrt(low * high) for low, high in zip(axis, axis[1:])]


def midpoint_miss(left, right, middle):
    """How far linear interpolation at an interval midpoint misses the direct value there."""
    return abs(0.5 * (left + right) - middle)


def needs_midpoint(left_ps, right_ps, middle_ps):
    return midpoint_miss(left_ps, right_ps, middle_ps) > bound(middle_ps, MIDPOINT_SHARE)


def needs_energy_midpoint(left_fj, right_fj, middle_fj):
    return midpoint_miss(left_fj, right_fj, middle_fj) > energy_bound(middle_fj, MIDPOINT_SHARE)


def midpoints(axis):
    return [round(0.5 * (low + high), 10) for low, high in zip(axis, axis[1:])]


def midpoint_needed(quantity, left, right, middle, header):
    """Whether linear interpolation between two values misses the middle one by more than a fifth
    of the bound: values in library units, judged in ps for timing and in fJ for energy."""
    if "_power_" in quantity:
        scale = kit.femtojoules(header)
        return needs_energy_midpoint(scale * left, scale * right, scale * middle)
    scale = header.time_scale / 1e-12
    return needs_midpoint(scale * left, scale * right, scale * middle)


def load_steps(rows_ps):
    """Per row of a table over load, every step down by more than a tenth of the bound at the
    value it steps from, as (column, drop, bound); a smaller step is within the rows' precision."""
    found = []
    for row in rows_ps:
        steps = []
        for j, (left, right) in enumerate(zip(row, row[1:])):
            drop = float(left - right)
            limit = bound(float(left))
            if drop > STEP_SHARE * limit:
                steps.append((j, drop, limit))
        found.append(steps)
    return found


def step_move(coarse_ps, fine_ps):
    """Move of a value when the step is halved, and whether it stays inside a tenth of the bound."""
    move = abs(fine_ps - coarse_ps)
    return move, move <= bound(fine_ps, STEP_SHARE)


def worst(moves):
    """The largest of (label, move) pairs; at least one is needed."""
    if not moves:
        raise TableError("no moves to compare")
    return max(moves, key=lambda item: item[1])
