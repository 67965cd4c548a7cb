"""Tests of mk/netnames.py, the build's check that no two net names of a cell differ only in case
(design review FC-3): a colliding pair fails, a clean cell passes, a line it cannot read fails."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def check(*names):
    return subprocess.run([sys.executable, str(ROOT / "mk" / "netnames.py"), *[str(CASES / n) for n in names]],
                          capture_output=True, text=True)


def test_colliding_pair_fails():
    done = check("netnames_collide.spice")
    assert done.returncode == 1
    assert "cell phasebuf: nets P1 and p1 differ only in case" in done.stdout


def test_clean_cell_passes():
    done = check("netnames_clean.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == ""


def test_collision_found_among_several_files():
    done = check("netnames_clean.spice", "netnames_collide.spice")
    assert done.returncode == 1


def test_unreadable_line_fails():
    done = check("netnames_garbled.spice")
    assert done.returncode == 2
    assert "unknown element zq" in done.stderr


def test_missing_file_fails():
    done = check("no_such_file.spice")
    assert done.returncode == 2
