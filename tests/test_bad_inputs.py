"""Bad input gets one line naming the file and the problem, a non-zero exit,
and leaves nothing behind; generated files carry the mode open() gives.

The cases are in tests/cases/bad/cases.toml (the commands a new user ran,
issue 10), their inputs beside it.
"""
import os
import re
import stat
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rift.views import committed
from rift.views.files import staged_folder, write_atomic

ROOT = Path(__file__).resolve().parents[1]
BAD = ROOT / "tests" / "cases" / "bad"
CASES = tomllib.loads((BAD / "cases.toml").read_text())["case"]


def expand(word, tmp, gds):
    return word.format(tmp=tmp, root=ROOT, gds=gds, bad=BAD)


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_bad_input_one_line_nothing_left(built, tmp_path, case):
    tmp = tmp_path / "run"
    tmp.mkdir()
    env = {k: v for k, v in os.environ.items() if k not in case.get("unset", [])}
    argv = [expand(w, tmp, built / "gds" / "rift12t.gds") for w in case["argv"]]
    proc = subprocess.run([sys.executable, "-m", *argv], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    lines = proc.stderr.splitlines()
    assert proc.returncode != 0, f"exit 0; stderr {proc.stderr!r}"
    assert len(lines) == 1, f"{len(lines)} lines on stderr:\n{proc.stderr[-2000:]}"
    assert re.search(case["line"], lines[0]), lines[0]
    assert proc.stdout == "", f"stdout before the error:\n{proc.stdout[-1000:]}"
    assert sorted(p.relative_to(tmp).as_posix() for p in tmp.rglob("*")) == [], "left behind"


def test_views_get_the_mode_open_gives(tmp_path):
    mask = os.umask(0o022)
    try:
        write_atomic("text\n", tmp_path / "a.txt")
        with staged_folder(tmp_path / "folder") as staged:
            (staged / "b.txt").write_text("text\n")
            fd = os.open(staged / "c.txt", os.O_CREAT | os.O_WRONLY, 0o600)   # as mkstemp makes it
            os.close(fd)
        plain = tmp_path / "plain.txt"
        plain.write_text("text\n")
    finally:
        os.umask(mask)
    want = stat.S_IMODE(plain.stat().st_mode)
    assert want == 0o644
    for path in (tmp_path / "a.txt", tmp_path / "folder" / "b.txt", tmp_path / "folder" / "c.txt",
                 tmp_path / "folder"):
        got = stat.S_IMODE(path.stat().st_mode)
        assert got == (0o755 if path.is_dir() else want), f"{path}: mode {got:o}"


def test_generated_views_have_the_mode_open_gives(tmp_path):
    """Every view `make` writes into the tree, written afresh by its writer
    (rift.views.committed.generate, the writers make runs), has the mode a
    plain open() gives under this umask, not mkstemp's 0600."""
    probe = tmp_path / "probe"
    probe.write_text("")
    want = stat.S_IMODE(probe.stat().st_mode)
    fresh = tmp_path / "fresh"
    committed.generate(ROOT, fresh)
    made = [p for p in fresh.rglob("*") if p.is_file()]
    assert {p.relative_to(fresh).parts[0] for p in made} == {Path(v.path).parts[0] for v in committed.VIEWS}
    wrong = [f"{p.relative_to(fresh)} {stat.S_IMODE(p.stat().st_mode):o}" for p in made
             if stat.S_IMODE(p.stat().st_mode) != want]
    assert wrong == [], f"mode {want:o} wanted: {wrong[:5]}"


def test_staged_folder_leaves_nothing_on_error(tmp_path):
    out = tmp_path / "a" / "b"
    with pytest.raises(RuntimeError):
        with staged_folder(out) as staged:
            (staged / "half.md").write_text("half")
            raise RuntimeError("stop")
    assert list(tmp_path.iterdir()) == []
