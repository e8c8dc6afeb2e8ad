"""Shared test setup."""

import subprocess
import sys
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]

if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


@pytest.fixture
def repo_root():
    return REPO


@pytest.fixture(scope="session")
def extracted_netlist(tmp_path_factory):
    """The drawn pixel's extracted netlist, written by signoff away from its report folder."""
    if not (REPO / "build" / "gds" / "pwm_pixel.gds").is_file():
        raise AssertionError("build/gds/pwm_pixel.gds is missing: run make cells first")
    folder = tmp_path_factory.mktemp("extracted")
    started = time.monotonic()
    result = subprocess.run(["signoff", "extract", "signoff/pwm_pixel.toml", "pwm_pixel",
                             "--out", str(folder / "logs"), "--to", str(folder)],
                            cwd=REPO, capture_output=True, text=True, timeout=600)
    print(result.stdout.strip(), flush=True)
    netlist = folder / "pwm_pixel.spice"
    assert result.returncode == 0 and netlist.is_file(), \
        f"signoff extract failed:\n{result.stdout}\n{result.stderr}"
    print(f"extracted in {time.monotonic() - started:.1f} s", flush=True)
    return netlist
