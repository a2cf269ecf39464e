#------------------------------------------------------------------------------
# test_kit.py  a missing kit stops with the name of what is missing
#------------------------------------------------------------------------------
# A wrong kit name is the made-up name nokit.

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(args, **env_changes):
    env = dict(os.environ)
    for key, value in env_changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("target", ["kit", "negres", "gmid", "all"])
def test_make_without_pdk_root(target):
    done = run(["make", "-s", target], PDK_ROOT=None)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


@pytest.mark.parametrize("target", ["kit", "run", "gmid"])
def test_make_with_unknown_kit(target, tmp_path):
    done = run(["make", "-s", target, "PDK=nokit"], PDK_ROOT=str(tmp_path))
    assert done.returncode != 0
    assert f"kit nokit not found under PDK_ROOT={tmp_path}" in done.stderr


def test_scripts_with_unknown_kit(tmp_path):
    done = run([sys.executable, "tools/gmid.py", "/dev/null"], PDK="nokit", PDK_ROOT=str(tmp_path))
    assert done.returncode != 0
    assert "kit nokit not found" in done.stderr


def test_scripts_without_pdk_root():
    done = run([sys.executable, "tools/gmid.py", "/dev/null"], PDK_ROOT=None)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
