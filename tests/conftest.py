"""Shared fixtures: the project root on the path, tools that must be present, the built RTL."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def require_tool(name):
    """The path of a tool; a test that needs a missing tool fails rather than skips."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def ngspice():
    return require_tool("ngspice")


@pytest.fixture(scope="session")
def built_rtl():
    """Build the RTL with make, as CI does, and return its folder."""
    require_tool("make")
    require_tool("iverilog")
    result = subprocess.run(["make", "-s", "rtl"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make rtl failed:\n{result.stdout}\n{result.stderr}")
    return ROOT / "build" / "rtl"
