# ------------------------------------------------------------
# test_results_table.py  README table from a sign-off table
# ------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def readme(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"# title\n\n{results_table.BEGIN}\nold\n{results_table.END}\n\ntail\n")
    return path


def test_rows_are_copied_under_the_run(tmp_path):
    path = readme(tmp_path)
    results_table.main([os.path.join(CASES, "table.md"), "--run", "run X", "--readme", str(path)])
    text = path.read_text()
    assert "generated from run X" in text
    assert "| Input noise | at most 3 | 1.25 | pA/rtHz | ff_hot | met on the schematic |" in text
    assert "old" not in text and text.endswith("tail\n")


@pytest.mark.parametrize("name", ["table_short_row.md", "garbled.dat", "no_such_table.md"])
def test_broken_table_fails(tmp_path, name):
    path = readme(tmp_path)
    with pytest.raises((SystemExit, FileNotFoundError)):
        results_table.main([os.path.join(CASES, name), "--run", "run X", "--readme", str(path)])
    assert "old" in path.read_text()
