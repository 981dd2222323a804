"""The clock an ORFS run applied against the clock its design claims, and
the same comparison on a copy with the applied period ten times longer,
which must fail once per claimed clock (test_gcd, test_orfs_lanes)."""
import copy

from rift.block import clusters


def assert_clock_is_claimed_and_check_bites(clock: dict, design: str) -> None:
    assert clusters.clock_problems(clock, design) == []
    damaged = copy.deepcopy(clock)
    for c in damaged["applied"].values():
        c["period_ns"] *= 10
    problems = clusters.clock_problems(damaged, design)
    print("\n".join(problems))
    assert len(problems) == len(clock["claimed"]) and all(" period " in p for p in problems)
