# ============================================================================
# test_spice_run.py       tests of the shared ngspice runner
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import spice_run  # noqa: E402

DIVIDER = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_divider(tmp_path):
    stdout, cpu = spice_run.run(tmp_path, DIVIDER)
    assert "v(b) = 7.500000e-01" in stdout
    assert cpu >= 0
    assert (tmp_path / "run.log").is_file()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_error_line_fails(tmp_path):
    with pytest.raises(spice_run.SpiceError, match="error"):
        spice_run.run(tmp_path, DIVIDER.replace("R2 b 0 3k", "R2 b 0 3k\nX1 a b nosuchcell"))


def test_missing_start_up_file(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_run, "KIT", tmp_path / "nokit")
    with pytest.raises(spice_run.SpiceError, match="no kit start-up file"):
        spice_run.run(tmp_path / "run", DIVIDER)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice_run.SpiceError, match="not on the path"):
        spice_run.run(tmp_path / "run", DIVIDER)
