"""Tests of the results table's choice of the worst value"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def rows():
    return results_table.load_rows(CASES / "results_rows.toml")


@pytest.mark.parametrize("row, schematic_worst, extracted_worst", [
    ("iq", ("sf_hot iload=0", 44.1), ("sf_hot iload=0", 44.2)),
    ("phase_margin", ("ss_cold", 61.0), ("ss_cold", 60.9)),
])
def test_worst_in_either_order(row, schematic_worst, extracted_worst):
    print(f"test: {row}, worst value listed first in one case and second in the other")
    bounds = rows()[row]
    schematic = results_table.read_values(CASES / "results_schematic.csv")[row]
    extracted = results_table.read_values(CASES / "results_extracted.csv")[row]
    assert results_table.worst(bounds, schematic) == schematic_worst
    assert results_table.worst(bounds, extracted) == extracted_worst


def test_worst_of_a_band_is_nearest_either_bound():
    print("test: time-out band, nearer the ceiling in one run and the floor in the other")
    bounds = rows()["sense_timeout"]
    assert results_table.worst(bounds, [("ff_hot", 320.0), ("ss_cold", 785.0)]) == ("ff_hot", 320.0)
    assert results_table.worst(bounds, [("ss_cold", 950.0), ("ff_hot", 545.0)]) == ("ss_cold", 950.0)


def case_table():
    return results_table.table(rows(), results_table.read_values(CASES / "results_schematic.csv"),
                               results_table.read_values(CASES / "results_extracted.csv"))


def test_table_names_both_columns():
    print("test: whole table from the two cases")
    text = case_table()
    assert "| iq | at most 50 uA | 44.1 (sf_hot iload=0) | 44.2 (sf_hot iload=0) |" in text
    assert "| phase_margin | at least 45 deg | 61 (ss_cold) | 60.9 (ss_cold) |" in text


def test_row_taken_at_one_point_names_it():
    print("test: the drift row carries its trim point, other rows their bare name")
    text = case_table()
    assert "| drift (3.3 V, 1 mA) | at most 50 ppm/C | 48.4 (sf_hot) | 48.5 (sf_hot) |" in text
    assert "| drift |" not in text
    assert "| iq | at most 50 uA |" in text


def test_row_missing_from_a_run_reads_not_run():
    print("test: a row absent from a run")
    bounds = rows()["iq"]
    assert results_table.cell_text(results_table.worst(bounds, [])) == "not run"


@pytest.mark.parametrize("name", ["results_garbled.csv", "results_no_header.csv", "results_missing.csv"])
def test_bad_input_fails(name):
    print(f"test: {name} must fail")
    with pytest.raises(results_table.TableError):
        results_table.read_values(CASES / name)


def test_two_runs_add_up():
    print("test: the same file read twice gives every value twice")
    values = results_table.read_values(CASES / "results_schematic.csv")
    results_table.read_values(CASES / "results_schematic.csv", values)
    assert len(values["iq"]) == 4
    assert results_table.worst(rows()["iq"], values["iq"]) == ("sf_hot iload=0", 44.1)
