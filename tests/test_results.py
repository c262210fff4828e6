"""Datasheet results table: least, typical and greatest of each row, and its failures."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402


def rows_by_name():
    rows = results.read_rows(CASES / "results_limits.toml")
    values = results.read_values(CASES / "results_values.csv")
    return rows, values


def test_least_typical_greatest_of_corners():
    _, values = rows_by_name()
    assert results.summary(values["trim_step"]) == (0.5, 1.25, 2.5)


def test_typical_of_samples_is_their_median_and_other_corners_count_in_the_extremes():
    _, values = rows_by_name()
    assert results.summary(values["trim_step_mismatch"]) == (1.0, 2.0, 4.0)


def test_extremes_in_both_orders():
    pairs = [("tt_1v80_27c", 2.0), ("ss_1v60_85c", 7.0), ("ff_1v98_m40c", -1.0)]
    assert results.summary(pairs) == (-1.0, 2.0, 7.0)
    assert results.summary(pairs[::-1]) == (-1.0, 2.0, 7.0)


def test_typical_of_a_statistic_row():
    _, values = rows_by_name()
    assert results.summary(values["comp_offset_sigma"])[1] == 4.0


def test_table_marks_a_row_without_values():
    rows, values = rows_by_name()
    text = results.table(rows, values)
    assert "| Model agreement | at most 1.5 | not measured |" in text
    assert "| Trim step | at most 3 | 0.5 | 1.25 | 2.5 | ps | extracted array |" in text


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        results.read_values(CASES / "results_garbled.csv")


def test_missing_values_fail():
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), str(CASES / "no_such_values.csv"),
                           "--limits", str(CASES / "results_limits.toml")], capture_output=True, text=True)
    assert done.returncode != 0


def test_document_needs_its_markers(tmp_path):
    with pytest.raises(ValueError):
        results.replace_block("no markers here", "| table |")
    marked = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    assert results.replace_block(marked, "new") == f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n"
