# ----------------------------------------------------------------------------
# test_faults.py : planted fault patches apply and are marked
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
MARK = "deliberate test bug"


def dry_run(patch, root=ROOT):
    """patch -p1 --dry-run from root; the failure text unless it applies cleanly."""
    program = shutil.which("patch")
    if program is None:
        raise RuntimeError("patch is not on the PATH")
    if not Path(patch).is_file():
        raise FileNotFoundError(f"no patch file {patch}")

    # no fuzz, and forward only, so a patch already in the tree counts as a miss
    command = [program, "-p1", "--dry-run", "--fuzz=0", "--forward", "--batch",
               "-d", str(root), "-i", str(patch)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        return done.stdout + done.stderr
    return None


def first_diff_line(lines):
    for number, line in enumerate(lines):
        if line.startswith(("diff ", "--- ")):
            return number
    raise ValueError("no diff in the patch")


# ----------------------------------------------------------------------------
# Every patch
# ----------------------------------------------------------------------------
def test_patches_exist():
    assert len(PATCHES) >= 2, f"expected at least two patches under {ROOT / 'tests' / 'faults'}"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_is_marked(patch):
    lines = patch.read_text().splitlines()
    assert MARK in lines[0].lower()
    assert first_diff_line(lines) >= 1


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies(patch):
    failure = dry_run(patch)
    assert failure is None, failure


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_changes_something(patch):
    lines = patch.read_text().splitlines()
    body = lines[first_diff_line(lines):]
    removed = [line for line in body if line.startswith("-") and not line.startswith("---")]
    added = [line for line in body if line.startswith("+") and not line.startswith("+++")]
    assert removed or added


# ----------------------------------------------------------------------------
# The checks themselves
# ----------------------------------------------------------------------------
def test_stale_patch_is_a_miss(tmp_path):
    text = PATCHES[0].read_text()
    lines = text.splitlines(keepends=True)
    context = next(number for number, line in enumerate(lines)
                   if number > first_diff_line(lines) + 2 and line.startswith(" ") and line.strip())
    lines[context] = " " + "stale context line that is in no file\n"
    stale = tmp_path / "stale.patch"
    stale.write_text("".join(lines))
    assert dry_run(stale) is not None


def test_applied_patch_is_a_miss(tmp_path):
    text = PATCHES[0].read_text()
    target = next(line[6:].strip() for line in text.splitlines() if line.startswith("--- a/"))
    copy = tmp_path / "tree"
    (copy / target).parent.mkdir(parents=True)
    shutil.copyfile(ROOT / target, copy / target)
    assert dry_run(PATCHES[0], root=copy) is None

    subprocess.run(["patch", "-p1", "--batch", "-d", str(copy), "-i", str(PATCHES[0])],
                   check=True, capture_output=True)
    assert dry_run(PATCHES[0], root=copy) is not None


def test_missing_patch_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="no patch file"):
        dry_run(tmp_path / "absent.patch")


def test_unmarked_diff_raises():
    with pytest.raises(ValueError, match="no diff"):
        first_diff_line(["deliberate test bug", "no hunks here"])
