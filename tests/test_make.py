# ----------------------------------------------------------------------
# test_make.py   The Makefile's design record follows the targets
# ----------------------------------------------------------------------
#
# make runs in a copy of the tree that shares .venv and the gm/ID tables of
# this one; -o keeps both as they are, so only the record is built.

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RECORD = Path("build/csbpf/design.json")
# variables that an outer make or the caller's shell would hand down
HANDED_DOWN = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "IF", "FS", "GAIN_DB", "PDK")


@pytest.fixture
def tree(tmp_path):
    if not (ROOT / ".venv/installed").is_file() or not (ROOT / "build/gmid/manifest.json").is_file():
        pytest.fail("run make gmid first: the copy shares .venv and build/gmid of this tree")
    tree = tmp_path / "tree"
    tree.mkdir()
    for name in ("Makefile", "pyproject.toml", "requirements.txt"):
        shutil.copy2(ROOT / name, tree / name)
    for name in ("scurel", "templates", "signoff"):
        shutil.copytree(ROOT / name, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
    (tree / ".venv").symlink_to(ROOT / ".venv")
    (tree / "build").mkdir()
    (tree / "build/gmid").symlink_to(ROOT / "build/gmid")
    return tree


def make(tree, *words, pdk="ihp-sg13g2", kept=(".venv/installed", "build/gmid/manifest.json")):
    environment = {name: value for name, value in os.environ.items() if name not in HANDED_DOWN}
    if pdk is not None:
        environment["PDK"] = pdk
    old = [word for path in kept for word in ("-o", path)]
    return subprocess.run(["make", "--no-print-directory", *old, *words], cwd=tree, env=environment,
                          capture_output=True, text=True)


def target(tree):
    return json.loads((tree / RECORD).read_text())["target"]


def test_record_follows_the_targets(tree):
    first = make(tree, "design")
    assert first.returncode == 0, first.stderr
    assert target(tree)["if_hz"] == 20e6

    changed = make(tree, "design", "IF=40e6", "FS=2.4e9", "GAIN_DB=10")
    assert changed.returncode == 0, changed.stderr
    assert "--if 40e6 --fs 2.4e9 --gain-db 10 --record" in changed.stdout
    assert {key: target(tree)[key] for key in ("if_hz", "fs_hz", "gain_db")} == \
        {"if_hz": 40e6, "fs_hz": 2.4e9, "gain_db": 10.0}

    # the same targets again: nothing is rebuilt
    built = (tree / RECORD).stat().st_mtime_ns
    again = make(tree, "design", "IF=40e6", "FS=2.4e9", "GAIN_DB=10")
    assert again.returncode == 0, again.stderr
    assert "scurel design" not in again.stdout
    assert (tree / RECORD).stat().st_mtime_ns == built

    # a refused target fails make and leaves no record, not the last one
    refused = make(tree, "design", "IF=300e6")
    assert refused.returncode != 0
    assert "scurel: IF 300000000.0 Hz is outside (0, fs/8)" in refused.stderr
    assert not (tree / RECORD).exists()


def test_unknown_kit_fails_make(tree):
    # a record of the known kit, as make leaves it
    (tree / "build/csbpf").mkdir()
    (tree / "build/csbpf/targets").write_text("IF=20e6 FS=1.6e9 GAIN_DB=12 PDK=ihp-sg13g2\n")
    (tree / RECORD).write_text("{}\n")
    refused = make(tree, "design", pdk="nokit")
    assert refused.returncode != 0
    assert "--kit 'nokit'" in refused.stdout
    assert "scurel: unknown kit 'nokit'; known: ihp-sg13g2" in refused.stderr
    assert not (tree / RECORD).exists()


def test_unknown_kit_fails_the_tables(tree):
    # no tables yet: the gm/ID step refuses the kit before any run
    (tree / "build/gmid").unlink()
    refused = make(tree, "design", pdk="nokit", kept=(".venv/installed",))
    assert refused.returncode != 0
    assert "scurel gmid --kit 'nokit'" in refused.stdout
    assert "scurel gmid: unknown kit 'nokit'; known: ihp-sg13g2" in refused.stderr
    assert not (tree / "build/gmid").exists() and not (tree / RECORD).exists()
