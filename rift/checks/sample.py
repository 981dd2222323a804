"""What every CI run characterizes and simulates again from scratch.

The same units on every run, whatever the commit, its count or its id: a
gate picked by the commit gives one tree two verdicts (a rebase, a squash,
an empty commit or a shallow clone moves it), so nothing here reads git.
A full regeneration costs hours of CPU (README, "The Liberty"), so the
selection is a fixed part of the library, the rest being held by the input
and text digests, the spot arc and the independent simulation's record:

- the Liberty sample (tests/test_liberty.py (a)(ii)): every cell that is
  not a flop, at every corner (seconds each), and LIBERTY_FLOPS, the flop
  of the filed cases at the corner they were filed at;
- the record's re-simulation (tests/test_liberty_types.py (ii)): every job
  of RECORD_UNITS.

Read by those tests, rift.checks.liberty_record's summary and the README's
figures (rift.report.readme).
"""
from __future__ import annotations

from rift.cells import SHORT_NAMES, describe
from rift.char.kinds import classify
from rift.char.settings import corners

# (short name, Liberty corner): dff_1 at tt is the cell and corner of the
# filed Liberty cases (c-gates, c-libtypes); 31 to 42 s per corner on one
# core, where the banks and the other flops take 55 to 1240 s.
LIBERTY_FLOPS = (("dff_1", "tt_025C_1v80"),)
# dff_1 at tt (the same unit: every entry type of a flop but the reset, enable
# and falling-edge ones) and inv_1 at tt (a logic cell's arcs).
RECORD_UNITS = (("dff_1", "tt_025C_1v80"), ("inv_1", "tt_025C_1v80"))


def is_flop(short: str) -> bool:
    return classify(describe(short)).kind == "flop"


def liberty_units() -> list[tuple[str, str]]:
    """[(short name, Liberty corner)] characterized from scratch on every run."""
    units = {(short, corner) for short in SHORT_NAMES if not is_flop(short) for corner in corners()}
    return sorted(units | set(LIBERTY_FLOPS))


def record_units() -> list[tuple[str, str]]:
    """[(short name, Liberty corner)] whose recorded jobs every run simulates again."""
    return sorted(RECORD_UNITS)


if __name__ == "__main__":
    # one line per unit, for comparing the selection of two trees
    for what, units in (("liberty", liberty_units()), ("record", record_units())):
        for short, corner in units:
            print(what, short, corner)
