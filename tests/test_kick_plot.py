# ============================================================================
# test_kick_plot.py       plot and table of a pa_kick run
# ============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import decay_cases as cases  # noqa: E402
import kick_plot  # noqa: E402


def damping_of(index, code):
    """Each corner and code its own ratio, least at ss_85 code 31."""
    if kick_plot.CORNERS[index] == "ss_85" and code == 31:
        return 0.004
    return 0.01 + 0.001 * index + code / 10000


def run_folder(tmp_path, skip=None):
    time = cases.grid()
    for index, corner in enumerate(kick_plot.CORNERS):
        folder = tmp_path / corner
        folder.mkdir(parents=True)
        for code in kick_plot.decay.CODES:
            if (corner, code) == skip:
                continue
            modes = {"v(vdd)": [(0.9e9, damping_of(index, code), 2e-4)]}
            cases.write(folder / f"pa_kick_code{code}.txt", time, cases.kicked(time, modes))
    return tmp_path


def test_plot_and_table(tmp_path):
    folder = run_folder(tmp_path / "run")
    png, rst = tmp_path / "pa_kick.png", tmp_path / "table.rst"
    assert kick_plot.main([str(folder), str(png), str(rst)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    text = rst.read_text()
    assert text.count("   * - ") == 1 + 3 * len(kick_plot.CORNERS)
    block = re.search(r"   \* - ss_85\n     - 31\n     - \S+\n     - (.+)\n     - (.+)\n     - (\S+) ", text)
    assert block[1] == "no mode" and block[2] == "no mode"
    assert float(block[3]) == 0.004
    index = kick_plot.CORNERS.index("tt_m40")
    block = re.search(r"   \* - tt_m40\n     - 16\n     - \S+\n     - .+\n     - .+\n     - (\S+) ", text)
    assert float(block[1]) == round(damping_of(index, 16), 5)


def test_limit_is_the_locked_row():
    assert kick_plot.limit() == 0.005


def test_missing_record_fails(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", skip=("ff_27", 31))
    code = kick_plot.main([str(folder), str(tmp_path / "p.png"), str(tmp_path / "t.rst")])
    assert code == 1
    assert "ff_27" in capsys.readouterr().err
