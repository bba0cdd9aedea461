import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "characteristics"
CONFIG = "tests/cases/characteristics/receiver.toml"

spec = importlib.util.spec_from_file_location("characteristics", Path(__file__).parents[1] / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)


def generate(tmp_path, extracted=CASES / "extracted", schematic=CASES / "schematic"):
    out = tmp_path / "characteristics.rst"
    code = characteristics.main(["--config", CONFIG, "--extracted", str(extracted), "--schematic", str(schematic),
                                 "--out", str(out), "--extracted-commit", "1111111",
                                 "--schematic-commit", "2222222"])
    return code, out.read_text() if out.exists() else ""


def table_rows(text):
    """{row name: [limit, unit, tt, slow_cold, slow_hot, fast_cold, fast_hot]} of the first list-table."""
    rows, current = {}, None
    for line in text.split(".. list-table:: Source runs")[0].splitlines():
        if line.startswith("   * - "):
            current = line[len("   * - "):]
            rows[current] = []
        elif line.startswith("     -") and current is not None:
            rows[current].append(line[len("     -"):].strip())
    return rows


def with_model(tmp_path, logs):
    run = tmp_path / "extracted"
    shutil.copytree(CASES / "extracted", run)
    for corner, text in logs.items():
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return run


# TABLE

def test_cells_give_schematic_extracted_model(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    rows = table_rows(text)
    assert rows["``conversion_gain``"][:5] == ["at least 12", "dB", "13.24 / 18.88 / no model yet",
                                                "not run / not run / no model yet",
                                                "**10.19** / 13.51 / no model yet"]
    assert rows["``s11``"][2] == "-10.86 / -12.35 / \u2014"
    assert rows["``s11``"][5] == "**-9.98** / -12.95 / \u2014"


def test_misses_on_both_sides_of_a_range(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    cells = table_rows(text)["``stage1_current``"]
    assert cells[0] == "4 to 6"
    assert cells[2] == "4.68 / 4.68 / \u2014"
    assert cells[4] == "**3.90** / 4.41 / \u2014"
    assert cells[5] == "**6.20** / 4.92 / \u2014"


def test_single_corner_row_shows_its_corner_alone(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    assert table_rows(text)["``function_tt``"][2:] == ["13.24 / 18.88 / no model yet", "", "", "", ""]
    assert "Judged at tt alone (typical alone)." in text


def test_order_locked_then_project_then_stretch(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    assert list(table_rows(text)) == ["Row", "``function_tt``", "``conversion_gain``", "``s11``", "``p1db``",
                                      "``stage1_current``", "``band_gain`` at f_rf=78g", "``band_gain`` at f_rf=88g",
                                      "``s11_wide`` (stretch)"]


def test_row_with_at_has_a_line_for_each_point(tmp_path):
    run = with_model(tmp_path, {"tt": "p1db_dbm = -21.4\ncg_db = 18.6\n"})
    code, text = generate(tmp_path, extracted=run)
    assert code == 0
    rows = table_rows(text)
    assert rows["``band_gain`` at f_rf=78g"][2:5] == ["15.00 / 16.19 / \u2014", "not run / not run / \u2014",
                                                      "not run / 13.43 / \u2014"]
    assert rows["``band_gain`` at f_rf=88g"][2] == "not run / 18.14 / \u2014"
    assert rows["``band_gain`` at f_rf=88g"][4] == "**5.10** / **7.40** / \u2014"
    assert rows["``conversion_gain``"][2] == "13.24 / 18.88 / 18.60"


def test_model_figures_from_command_log(tmp_path):
    run = with_model(tmp_path, {"tt": "# fitted\np1db_dbm = -21.4\ncg_db = 18.6\n",
                                "slow_hot": "p1db_dbm = -26.2\ncg_db = 11.9\n"})
    code, text = generate(tmp_path, extracted=run)
    assert code == 0
    rows = table_rows(text)
    assert rows["``p1db``"][2] == "\u2014 / \u2014 / -21.40"
    assert rows["``p1db``"][4] == "\u2014 / \u2014 / **-26.20**"
    assert rows["``p1db``"][3] == "\u2014 / \u2014 / not run"
    assert rows["``conversion_gain``"][2] == "13.24 / 18.88 / 18.60"
    assert rows["``conversion_gain``"][4] == "**10.19** / 13.51 / **11.90**"
    assert rows["``s11``"][2] == "-10.86 / -12.35 / \u2014"
    assert "no model yet" not in text


def test_first_line_and_sources_name_the_runs(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    first = text.splitlines()[0]
    assert first.startswith(".. ") and "doc/characteristics.py" in first
    assert str(CASES / "schematic") in first and str(CASES / "extracted") in first
    sources = text.split(".. list-table:: Source runs")[1]
    assert "1111111" in sources and "2222222" in sources
    assert f"signoff sim {CONFIG} --schematic" in sources


# BAD INPUT

def test_missing_values_fail(tmp_path, capsys):
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    code, _ = generate(tmp_path, extracted=tmp_path / "empty")
    assert code == 1
    assert "values.csv: file not found" in capsys.readouterr().err
    assert not (tmp_path / "characteristics.rst").exists()


def test_garbled_value_fails(tmp_path, capsys):
    run = tmp_path / "garbled"
    shutil.copytree(CASES / "extracted", run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("13.507327", "13.5O7"))
    code, _ = generate(tmp_path, extracted=run)
    assert code == 1
    assert "conversion_gain at slow_hot has value '13.5O7'" in capsys.readouterr().err


def test_runs_given_the_wrong_way_round_fail(tmp_path, capsys):
    code, _ = generate(tmp_path, extracted=CASES / "schematic", schematic=CASES / "extracted")
    assert code == 1
    assert "not a schematic run" in capsys.readouterr().err


@pytest.mark.parametrize("where", ["", "nowhere"])
def test_unknown_corner_fails(tmp_path, capsys, where):
    run = tmp_path / "odd"
    shutil.copytree(CASES / "extracted", run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + f"s11,{where},-12.0,dB,configured\n")
    code, _ = generate(tmp_path, extracted=run)
    assert code == 1
    assert "not a corner" in capsys.readouterr().err


def test_value_away_from_the_rows_points_fails(tmp_path, capsys):
    run = tmp_path / "odd"
    shutil.copytree(CASES / "extracted", run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "band_gain,tt f_rf=80g,16.0,dB,configured\n")
    code, _ = generate(tmp_path, extracted=run)
    assert code == 1
    assert "row band_gain at 'tt f_rf=80g', not one of the row's points" in capsys.readouterr().err


def test_garbled_command_log_fails(tmp_path, capsys):
    run = with_model(tmp_path, {"tt": "p1db_dbm = about -21\n"})
    code, _ = generate(tmp_path, extracted=run)
    assert code == 1
    assert "is not a number" in capsys.readouterr().err
