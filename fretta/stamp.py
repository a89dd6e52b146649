# ----------------------------------------------------------------------------
# stamp.py : commit and layout digest of a sign-off run
# ----------------------------------------------------------------------------
#
# signoff empties its run folder before each run and records no commit, so
# `make signoff` takes this stamp before each run and writes it into the
# run folder afterwards. The datasheet refuses runs whose stamps differ.

import hashlib
import pathlib
import re
import subprocess
import sys

from fretta.results import ResultError

GDS        = pathlib.Path("build/layout/residue_amp.gds")
STAMP_FILE = "stamp.txt"
KEYS       = ("commit", "gds_sha256")

_LINE = re.compile(r"^(\w+) = (\S+)$")


def commit(root="."):
    """HEAD's hash, marked +modified when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=root, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ResultError(f"git cannot name the commit: {error}") from error
    return head + ("+modified" if changed.strip() else "")


def digest(path=GDS):
    """sha256 of a file, hex."""
    try:
        return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise ResultError(f"cannot read {path}: {error}") from error


def current(root=".", gds=GDS):
    return {"commit": commit(root), "gds_sha256": digest(pathlib.Path(root) / gds)}


def text(stamp):
    return "".join(f"{key} = {stamp[key]}\n" for key in KEYS)


def read(folder):
    """The stamp of a run folder, every key present once."""
    path = pathlib.Path(folder) / STAMP_FILE
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ResultError(f"{path} is missing: the run was not made by 'make signoff'") from error
    stamp = {}
    for number, line in enumerate(lines, 1):
        match = _LINE.match(line.strip())
        if not match or match.group(1) not in KEYS or match.group(1) in stamp:
            raise ResultError(f"{path}:{number}: unexpected line {line!r}")
        stamp[match.group(1)] = match.group(2)
    missing = [key for key in KEYS if key not in stamp]
    if missing:
        raise ResultError(f"{path}: no {', '.join(missing)}")
    return stamp


def same_design(first, second):
    """Fail unless two run folders were stamped with one commit and one GDS."""
    one, other = read(first), read(second)
    differing = [key for key in KEYS if one[key] != other[key]]
    if differing:
        raise ResultError(f"{first} and {second} differ in "
                          + ", ".join(f"{key} ({one[key]} against {other[key]})" for key in differing))
    return one


def main():
    try:
        sys.stdout.write(text(current()))
    except ResultError as error:
        print(f"stamp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
