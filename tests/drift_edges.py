"""Known answers at the edge of a drift tolerance (rift.report.drift).

For one figure of stored data and its tolerance, moved one way: a copy
with the figure exactly at the tolerance's bound (which must pass) and one
just past it (which must fail). Just past is one part in 10^6 of the bound
further (10^-6 where the bound is 0), or one unit for a count under an
absolute bound; an exact figure is equal inside and changed past (a dict
of counts with one count one up or down).
"""
import copy

PAST = 1e-6


def moved_exactly(old, direction: int):
    if isinstance(old, dict):
        if not old:
            return {"added": 1}
        key = sorted(old)[0]
        return {**old, key: old[key] + direction}
    if isinstance(old, bool) or not isinstance(old, (int, float)):
        raise TypeError(f"no known change of an exact figure {old!r}")
    return old + direction


def drift_edges(stored: dict, figure: str, tolerance: tuple, direction: int) -> tuple[dict, dict]:
    """(inside, past): copies of `stored` with `figure` moved by `direction`
    (+1 up, -1 down) to the bound of `tolerance` (kind, bound), and past it."""
    kind, bound = tolerance
    old = stored[figure]
    inside, past = copy.deepcopy(stored), copy.deepcopy(stored)
    if kind == "exact":
        past[figure] = moved_exactly(old, direction)
        return inside, past
    if kind == "relative":
        scale = abs(old)
        if scale == 0:
            raise ValueError(f"{figure}: a relative tolerance of a stored 0")
        over = bound * PAST or PAST
    elif kind == "absolute":
        scale = 1
        counts = isinstance(old, int) and isinstance(bound, int) and not isinstance(old, bool)
        over = 1 if counts else bound * PAST or PAST
    else:
        raise ValueError(f"{figure}: unknown tolerance kind {kind!r}")
    inside[figure] = old + direction * bound * scale
    past[figure] = old + direction * (bound + over) * scale
    return inside, past
