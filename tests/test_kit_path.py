"""Kit path handed to the tools."""

import os
import subprocess
import sys

from conftest import REPO

from rhips import spice

DEFAULT_ROOT = "/opt/pdk"


def environment_without_kit(home):
    """The caller's environment with PDK_ROOT unset and an empty HOME, as on a clean machine."""
    home.mkdir()
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    environment["HOME"] = str(home)
    return environment


def test_cells_draw_with_the_default_kit_path(tmp_path):
    # Without PDK_ROOT, the kit's own start-up file would look under HOME
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "rhips", "cells", "--array", "2x2", "--build", str(build)],
                            cwd=REPO, env=environment_without_kit(tmp_path / "home"), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    print(f"\nrhips cells without PDK_ROOT: exit {result.returncode}\n{result.stdout.strip()}\n"
          f"{result.stderr.strip()}", flush=True)
    assert result.returncode == 0
    for cell in ("pwm_pixel", "dummy_pixel", "strap", "pwm_array2x2"):
        assert (build / "gds" / f"{cell}.gds").is_file()
        assert (build / "spice" / f"{cell}.spice").is_file()


def test_magic_failure_names_the_kit_path(tmp_path):
    # Give a kit whose start-up file exists but whose tech file does not
    kit = tmp_path / "nokit"
    startup = kit / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    startup.parent.mkdir(parents=True)
    startup.write_text("tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech\n"
                       "if {[tech name] != \"sky130A\"} {quit -noprompt}\n")
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "rhips", "cells", "--build", str(build)], cwd=REPO,
                            env={**os.environ, "PDK_ROOT": str(kit)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    print(f"\nrhips cells with a kit that has no tech: exit {result.returncode}\n{result.stderr.strip()}",
          flush=True)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("rhips: error: ")
    assert f"PDK_ROOT {kit}" in lines[0]
    assert result.stdout == ""
    assert not (build / "spice").exists() and not (build / "gds").exists()


def test_ngspice_gets_the_default_kit_path(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    deck = "\n".join(["* kit path seen by ngspice", "v1 a 0 1", "r1 a 0 1k", ".control", "op",
                      "shell echo kit_root=[$PDK_ROOT]", ".endc", ".end"]) + "\n"
    spice.run(deck, "kit_path", tmp_path)
    log = (tmp_path / "kit_path" / "run.log").read_text()
    seen = [line for line in log.splitlines() if line.startswith("kit_root=")]
    print(f"\nngspice saw {seen}", flush=True)
    assert seen == [f"kit_root=[{DEFAULT_ROOT}]"]


def test_tool_environment_follows_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert spice.tool_environment()["PDK_ROOT"] == DEFAULT_ROOT
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert spice.tool_environment()["PDK_ROOT"] == str(tmp_path / "nokit")
