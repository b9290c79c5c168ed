"""The two-tone record (python3 -m rebanto.oip3report) on a run folder laid out as `signoff sim` keeps it.

tests/cases/oip3report/run: spec/oip3/CORNER/command.log as the bench oip3 prints at four corners (round figures
written here: the transistors at -20 dBm per tone output -5 dBm + a corner offset with IM3 -36 dBc, so OIP3 13 dBm at
tt; the model's IM3 0.5 dB lower, so its OIP3 0.25 dB higher), header.spice with the corner line, and signoff's
table spec/table.md with the record's two rows.
"""

import shutil

import pytest

from conftest import CASES
from rebanto import MeasurementError, oip3report

CASE = CASES / "oip3report" / "run"


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def test_record_of_four_corners(tmp_path):
    out = tmp_path / "oip3.md"
    assert oip3report.main([str(CASE), str(out)]) == 0
    text = out.read_text()
    assert "Generated file" in text and "make oip3-transistors" in text and f"`{oip3report.RUN}`" in text
    assert "| tt | -20 dBm | transistors | -5.00 | 15.00 | -36.00 | 13.00 |" in text
    assert "| tt | -20 dBm | model | -5.00 | 15.00 | -36.50 | 13.25 |" in text
    assert "| tt | -20 dBm | model minus transistors | | +0.00 | -0.50 | +0.25 |" in text
    # ss_hot 1.5 dB lower in output: OIP3 1.5 dB lower, the difference unchanged
    assert "| ss_hot | -20 dBm | transistors | -6.50 | 13.50 | -36.00 | 11.50 |" in text
    assert "| ff_cold | -14 dBm | transistors | 1.50 | 15.50 | -26.00 | 14.50 |" in text
    assert text.index("| tt |") < text.index("| ss_hot |") < text.index("| ss_cold |") < text.index("| ff_cold |")
    assert "ss_hot: run at ss_hot, 1.62 V, 85 C" in text
    assert "stretch, missed" in text and "at most 1 | 0.25" in text


def test_missing_corner_fails_and_writes_nothing(tmp_path, capsys):
    run = copy_case(tmp_path)
    shutil.rmtree(run / "spec" / "oip3" / "ss_cold")
    out = tmp_path / "oip3.md"
    assert oip3report.main([str(run), str(out)]) == 1
    assert "no run folder for corner ss_cold" in capsys.readouterr().err
    assert not out.exists()


def test_missing_figure_fails(tmp_path, capsys):
    run = copy_case(tmp_path)
    log = run / "spec" / "oip3" / "ff_cold" / "command.log"
    log.write_text(log.read_text().replace("model_im3_s1_dbc", "model_im3x_s1_dbc"))
    assert oip3report.main([str(run), str(tmp_path / "o.md")]) == 1
    assert "no figure model_im3_s1_dbc was printed" in capsys.readouterr().err


def test_bench_error_fails(tmp_path, capsys):
    run = copy_case(tmp_path)
    log = run / "spec" / "oip3" / "tt" / "command.log"
    log.write_text(log.read_text() + "error: model two-tone: a tone or a third-order product is exactly zero\n")
    assert oip3report.main([str(run), str(tmp_path / "o.md")]) == 1
    assert "error" in capsys.readouterr().err


def test_missing_table_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(MeasurementError, match="no table of the rows"):
        oip3report.report(str(run))


def test_table_without_the_rows_fails(tmp_path):
    run = copy_case(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text("\n".join(table.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(MeasurementError, match="1 of the record's 2 rows"):
        oip3report.report(str(run))
