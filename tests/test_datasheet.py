"""Tests of the datasheet tables on small spec tables with known rows."""

import shutil
from pathlib import Path

import pytest

from reclatch import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"


def run(tmp_path, models="models_table.md", core="core_table.md"):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    models_path = models if isinstance(models, Path) else CASES / models
    code = datasheet.main(["--models-table", str(models_path), "--core-table", str(CASES / core),
                           "--datasheet", str(sheet), "--run", "the test run"])
    return code, sheet.read_text()


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def line_of(text, name):
    return next(line for line in text.splitlines() if f"| {name} |" in line)


def test_rows_land_in_their_tables(tmp_path):
    code, text = run(tmp_path)
    assert code == 0
    spec = text.split("begin specification")[1].split("end specification")[0]
    own = text.split("begin design rows")[1].split("end design rows")[0]
    assert "| pout |" in spec and "| core_pout |" in spec and "| wake_with_search |" in spec
    assert "| match_loss |" in own and "| match_loss |" not in spec
    assert "stale table" not in text
    assert "The tables below come from the test run." in text


def test_worst_corner_and_source(tmp_path):
    _, text = run(tmp_path)
    assert line_of(text, "pout").endswith(
        "| at least 15 | 8.8317 | dBm | ss_hot | core extracted, rest schematic | missed |")
    assert line_of(text, "core_pout").endswith("| 13.494 | dBm | tt | extracted | missed |")
    assert line_of(text, "wake_with_search").endswith("| 91.5 | ns | ff_cold | model | met |")
    assert line_of(text, "match_loss").endswith("| ss_hot | lumped model | missed |")
    assert line_of(text, "h2").endswith("| met, stretch |")
    assert line_of(text, "core_area").endswith("| 87946 | um2 | the bounding box of pa_core | drawn layout | measured, stretch |")


def test_unknown_status_fails(tmp_path):
    bad = tmp_path / "bad.md"
    bad.write_text((CASES / "models_table.md").read_text().replace("| missed |", "| passed-ish |"))
    code, _ = run(tmp_path, models=bad)
    assert code == 1


def test_garbled_header_fails(tmp_path):
    bad = tmp_path / "bad.md"
    bad.write_text((CASES / "models_table.md").read_text().replace("| Worst |", "| Best |"))
    assert run(tmp_path, models=bad)[0] == 1


def test_short_row_fails(tmp_path):
    bad = tmp_path / "bad.md"
    bad.write_text((CASES / "models_table.md").read_text().replace("| ss_hot | 8.8317 |", "| ss_hot |"))
    assert run(tmp_path, models=bad)[0] == 1


def test_row_in_no_configuration_fails(tmp_path):
    bad = tmp_path / "bad.md"
    bad.write_text((CASES / "models_table.md").read_text().replace("Output power into 50 ohm |",
                                                                   "Output power into 75 ohm |"))
    assert run(tmp_path, models=bad)[0] == 1


def test_missing_table_fails(tmp_path):
    assert run(tmp_path, models=tmp_path / "absent.md")[0] == 1


def test_missing_marker_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.splice("no markers here", "specification", "body")
