# Planted-fault patches

import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))
HEADER = re.compile(r"Deliberate test bug, planted by signoff's \[\[fault\]\] entry (\w+):")


def entries():
    """Each [[fault]] of the configurations, by name, with its patch."""
    found = {}
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            found[fault["name"]] = fault.get("patch")
    return found


def touched(patch):
    """Paths that the patch changes, relative to the project's root."""
    paths = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.MULTILINE)
    if not paths:
        raise AssertionError(f"{patch.name}: no file in the patch")
    return paths


def copy_of(paths, folder):
    for path in paths:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)


def apply(patch, folder):
    return subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "-d", str(folder), "-i", str(patch)],
        capture_output=True, text=True, timeout=30)


def test_every_fault_patch_is_here():
    print(f"{len(PATCHES)} patches in {FAULTS}")
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_names_its_fault(patch):
    match = HEADER.match(patch.read_text())
    assert match, f"{patch.name}: the first line must say it is a deliberate test bug"
    name = match.group(1)
    assert entries().get(name) == f"tests/faults/{patch.name}", \
        f"{patch.name}: no [[fault]] entry {name} plants it"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_a_copy(patch, tmp_path):
    paths = touched(patch)
    copy_of(paths, tmp_path)
    result = apply(patch, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not list(tmp_path.rglob("*.rej"))
    for path in paths:
        assert (tmp_path / path).read_bytes() != (ROOT / path).read_bytes(), f"{path} unchanged"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_refused_twice(patch, tmp_path):
    # Apply twice: the second must fail, so that a patch that no longer fits is seen
    copy_of(touched(patch), tmp_path)
    assert apply(patch, tmp_path).returncode == 0
    assert apply(patch, tmp_path).returncode != 0


def test_missing_file_is_refused(tmp_path):
    result = apply(PATCHES[0], tmp_path)
    assert result.returncode != 0
