"""Tests of the antenna check's log reader (tools/antenna.py); no Magic run.

Cases in tests/cases/: excerpts of the check's own logs of the cells as landed at 2d9941b (the OTA with
its five violations, bgr_core clean), one cut before the check's end and one with a line changed.
"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import antenna  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_violations_are_read():
    found = antenna.parse(case("antenna_ota_violations.log"))
    assert [(p, r) for p, r, _, _ in found] == [("metal2", 406.249), ("metal3", 1901.72),
                                                ("metal2", 417.678), ("metal3", 2036.65),
                                                ("metal3", 950.221)]
    assert all(limit == 400 for _, _, limit, _ in found)
    assert found[-1][3] == (17286, 34668, 17356, 34752)


def test_clean_log_has_none():
    assert antenna.parse(case("antenna_clean.log")) == []


def test_unfinished_check_fails():
    with pytest.raises(antenna.CheckError, match="did not finish"):
        antenna.parse(case("antenna_unfinished.log"))


def test_garbled_line_fails():
    with pytest.raises(antenna.CheckError, match="unread line"):
        antenna.parse(case("antenna_garbled.log"))


def test_no_check_fails():
    with pytest.raises(antenna.CheckError, match="did not run"):
        antenna.parse("Extracting ota into ota.ext:\n")


def test_error_in_log_fails():
    with pytest.raises(antenna.CheckError, match="error"):
        antenna.parse("Error while reading cell \"ota\"\nRunning antenna checks.\nantennacheck finished.\n")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(antenna.CheckError, match="missing"):
        antenna.check(str(tmp_path / "absent.gds"))


FAULT = os.path.join(ROOT, "tests", "faults", "ota_eq_antenna_diode_dropped.patch")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def test_planted_fault_is_caught(tmp_path):
    """The planted layout fault (EQ's antenna diode left out of layout/ota.tcl) applied to a copy: the
    copy's GDS, built by Magic as the Makefile builds it, must fail the check on MEQ's gate."""
    import shutil
    import subprocess
    (tmp_path / "layout").mkdir()
    shutil.copy(os.path.join(ROOT, "layout", "ota.tcl"), tmp_path / "layout" / "ota.tcl")
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=patch, check=True)
    build = tmp_path / "build"
    build.mkdir()
    with open(build / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "../layout/ota.tcl"],
                       cwd=build, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                       check=True, timeout=600)
    name, found = antenna.check(str(build / "ota.gds"), work_root=str(tmp_path / "antenna"))
    assert name == "ota"
    assert found, "the planted fault was not caught"
    log = (tmp_path / "antenna" / "ota" / "magic.log").read_text()
    assert "Cell: xMEQ" in log
