"""How far a fresh run's figures sit from the committed ones.

A tolerance is (kind, bound): "relative" (|new - old| / |old|), "absolute"
(|new - old|) or "exact" (equal, any type). A figure is off when its
difference is past the bound; a difference equal to the bound is inside.
The 1e-9 slack only absorbs float rounding in computing the difference.
"""
from __future__ import annotations

ROUNDING = 1e-9


def difference(kind: str, new, old) -> float:
    if kind == "relative":
        # a stored zero: any change is infinitely far, none is no change
        return abs(new - old) / abs(old) if old else (0.0 if new == old else float("inf"))
    if kind == "absolute":
        return abs(new - old)
    raise ValueError(f"unknown tolerance kind {kind!r}")


def drift(measured: dict, stored: dict, tolerance: dict, source: str) -> list[str]:
    """One line per figure of `measured` outside `tolerance` of `stored`
    (the figures read from the file named `source`)."""
    out = []
    for key, (kind, bound) in tolerance.items():
        new, old = measured[key], stored[key]
        if kind == "exact":
            if new != old:
                out.append(f"{key}: {new} measured, {old} in {source}")
            continue
        off = difference(kind, new, old)
        if off > bound + ROUNDING:
            out.append(f"{key}: {new} measured, {old} in {source} ({kind} difference {off:.4g} > {bound})")
    return out
