# ============================================================================
# test_pa_plots.py        plot and table of a pa_sp run
# ============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import pa_plots  # noqa: E402
import sparams_cases as cases  # noqa: E402

# A K of 1.25 in code 16 and 1.5 elsewhere, each corner with its own current
K_CODE = {0: 1.5, 16: 1.25, 31: 1.5}


def run_folder(tmp_path, skip_log=None):
    for n, corner in enumerate(pa_plots.CORNERS):
        folder = tmp_path / corner
        cases.write_codes(folder, {code: (lambda f, k=K_CODE[code]: cases.flat(f, k, 0.25))
                                   for code in cases.CODES})
        if corner != skip_log:
            log = "".join(f"iq_ma_code{code} = {2.0 + 0.1 * n + code / 100:.4f}\n" for code in cases.CODES)
            (folder / "run.log").write_text(log)
    return tmp_path


def test_plot_and_table(tmp_path):
    folder = run_folder(tmp_path / "run")
    png, rst = tmp_path / "pa_sp.png", tmp_path / "table.rst"
    assert pa_plots.main([str(folder), str(png), str(rst)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    text = rst.read_text()
    assert text.count("   * - ") == 1 + 3 * len(pa_plots.CORNERS)
    assert "     - 1.250 (" in text and "     - 1.500 (" in text
    # the current of ss_85 at code 31, from its own log
    index = pa_plots.CORNERS.index("ss_85")
    block = re.search(r"   \* - ss_85\n     - 31\n     - (\S+)", text)
    assert float(block[1]) == round(2.0 + 0.1 * index + 0.31, 3)


def test_missing_log_fails(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", skip_log="ff_27")
    code = pa_plots.main([str(folder), str(tmp_path / "p.png"), str(tmp_path / "t.rst")])
    assert code == 1
    assert "ff_27" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    folder = run_folder(tmp_path / "run")
    (folder / "tt_85" / "pa_sp_code31.s2p").unlink()
    assert pa_plots.main([str(folder), str(tmp_path / "p.png")]) == 1
    assert "pa_sp_code31" in capsys.readouterr().err
