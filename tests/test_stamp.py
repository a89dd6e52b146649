# ----------------------------------------------------------------------------
# test_stamp.py : tests of the run stamp
# ----------------------------------------------------------------------------

import hashlib
import subprocess

import pytest

from fretta import stamp
from fretta.results import ResultError


def repository(tmp_path):
    def git(*words):
        return subprocess.run(["git", *words], cwd=tmp_path, check=True,
                              capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    (tmp_path / "cell.txt").write_text("first\n")
    git("add", "cell.txt")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "first")
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / stamp.GDS).write_bytes(b"gds")
    return git("rev-parse", "HEAD")


def test_stamp_names_the_commit_and_the_layout(tmp_path):
    head = repository(tmp_path)
    written = stamp.current(tmp_path)
    assert written == {"commit": head, "gds_sha256": hashlib.sha256(b"gds").hexdigest()}
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / stamp.STAMP_FILE).write_text(stamp.text(written))
    assert stamp.read(tmp_path / "run") == written


def test_changed_tracked_file_marks_the_commit(tmp_path):
    head = repository(tmp_path)
    (tmp_path / "cell.txt").write_text("second\n")
    assert stamp.commit(tmp_path) == head + "+modified"


def test_missing_layout_fails(tmp_path):
    repository(tmp_path)
    (tmp_path / stamp.GDS).unlink()
    with pytest.raises(ResultError, match="cannot read"):
        stamp.current(tmp_path)


def test_stamp_without_a_digest_fails(tmp_path):
    (tmp_path / stamp.STAMP_FILE).write_text("commit = abc\n")
    with pytest.raises(ResultError, match="gds_sha256"):
        stamp.read(tmp_path)
