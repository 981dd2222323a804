"""Locate the PDK and run the external checkers with their output kept in a log.

The check runners only ever read kit files in place; anything a tool needs to
write goes into the caller's work directory, never into the repository.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

DEFAULT_PDK = "sky130A"
# The rc file every Magic run here loads; with the kit's own device library it
# tells a sky130 kit as open_pdks installs it from another folder under
# PDK_ROOT (another process's kit carries a magicrc of its own too).
MAGICRC = "libs.tech/magic/{pdk}.magicrc"
KIT_MARKS = (MAGICRC, "libs.ref/sky130_fd_pr")


class CheckError(Exception):
    """A check could not run or its output could not be trusted."""


def pdk_name() -> str:
    return os.environ.get("PDK") or DEFAULT_PDK


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT: PDK_ROOT not set (export PDK_ROOT=/path/to/pdks)")
    path = Path(root)
    if not (path / pdk_name()).is_dir():
        raise CheckError(f"{path / pdk_name()}: PDK directory missing (check PDK_ROOT and PDK)")
    return path


def require_kit() -> Path:
    """$PDK_ROOT/$PDK, checked before a command reads its own inputs or makes
    a folder, so a wrong PDK or PDK_ROOT ends it in one line naming the kit's
    path, with nothing written and no tool started."""
    kit = pdk_root() / pdk_name()
    for rel in KIT_MARKS:
        if not (kit / rel.format(pdk=pdk_name())).exists():
            raise CheckError(f"{kit}: not a sky130 kit as open_pdks installs it "
                             f"({rel.format(pdk=pdk_name())} missing; check PDK_ROOT and PDK)")
    return kit


def tech_file(rel: str) -> Path:
    """Path of a kit file relative to $PDK_ROOT/$PDK; '{pdk}' in rel is replaced by the PDK name."""
    path = pdk_root() / pdk_name() / rel.format(pdk=pdk_name())
    if not path.is_file():
        raise CheckError(f"{path}: file missing")
    return path


def require_file(path: str | os.PathLike, what: str = "file") -> Path:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: {what} missing")
    return path


def run(cmd: list[str], cwd: str | os.PathLike, timeout: float = 600,
        log: str | os.PathLike | None = None, env: dict | None = None) -> subprocess.CompletedProcess:
    """Run cmd in cwd with stdin closed, stdout+stderr merged into log.

    stdin is /dev/null because magic and netgen fall back to an interactive
    prompt when a script stops early, which would otherwise hang forever.
    The exit code is not checked here: netgen always returns 0, so every
    caller has to judge the tool's own output.
    """
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    log = Path(log) if log else cwd / f"{Path(cmd[0]).name}.log"
    try:
        proc = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace",
                              timeout=timeout, env=env)
    except FileNotFoundError:
        raise CheckError(f"{cmd[0]}: program not found on PATH") from None
    except subprocess.TimeoutExpired as exc:
        out = exc.stdout.decode(errors="replace") if isinstance(exc.stdout, bytes) else (exc.stdout or "")
        log.write_text(out)
        raise CheckError(f"{log}: {Path(cmd[0]).name} timed out after {timeout} s") from None
    log.write_text(proc.stdout)
    proc.log = log
    return proc


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Show where the PDK files resolve to.")
    parser.add_argument("rel", nargs="*", help="kit file relative to $PDK_ROOT/$PDK")
    args = parser.parse_args(argv)
    try:
        require_kit()
        print(f"PDK_ROOT={pdk_root()} PDK={pdk_name()}")
        for rel in args.rel:
            print(tech_file(rel))
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
