# ----------------------------------------------------------------------------
# test_kit.py  without the IHP SG13G2 kit under PDK_ROOT, one line and no build
# ----------------------------------------------------------------------------
# A new user's PDK_ROOT may hold no kit. The Makefile's kit-using targets and
# the layout script must then stop with one line naming PDK_ROOT and the
# folder it needs, not a traceback, and must leave the tree's GDS as it was.
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "lna_core.gds"


def environment(pdk_root):
    """The caller's environment with PDK_ROOT set, and no make state inherited from `make check`."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["PDK_ROOT"] = str(pdk_root)
    return env


def gds_state():
    return (GDS.stat().st_mtime_ns, GDS.stat().st_size) if GDS.exists() else None


def assert_one_line(result, pdk_root):
    lines = result.stderr.splitlines()
    assert result.returncode != 0
    assert len(lines) == 1, result.stderr
    assert f"PDK_ROOT={pdk_root} " in lines[0]
    assert "IHP SG13G2" in lines[0] and "$PDK_ROOT/ihp-sg13g2" in lines[0]
    assert "Traceback" not in result.stderr + result.stdout


@pytest.mark.parametrize("target", ["gds", "sparams", "check", "equaliser"])
def test_make_without_kit_stops_with_one_line(tmp_path, target):
    nokit = tmp_path / "nokit"
    before = gds_state()
    result = subprocess.run(["make", "-s", "-C", str(ROOT), target], env=environment(nokit),
                            capture_output=True, text=True, timeout=60)
    assert_one_line(result, nokit)
    assert result.stdout == ""
    assert gds_state() == before
    assert not nokit.exists()


def test_layout_script_without_kit_stops_with_one_line(tmp_path):
    nokit = tmp_path / "nokit"
    out = tmp_path / "lna_core.gds"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "lna_core.py"), str(out)],
                            env=environment(nokit), capture_output=True, text=True, timeout=60)
    assert_one_line(result, nokit)
    assert not out.exists()


def test_targets_without_the_kit_still_run(tmp_path):
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "pending"], env=environment(tmp_path / "nokit"),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("signoff/pending")
