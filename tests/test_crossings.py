# ------------------------------------------------------------
# test_crossings.py  parsing of the crossing runs' output
# ------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402

OUTPUT = """\
startup ss_rlow: start_us=2.1, rdy_us=2.0
row startup, met on the schematic: 2.1 us (at most 10) at ss_rlow
stab ss_rlow: pm_diff_deg=61.2, pm_cm_deg=70.1
row pm_diff, missed on the schematic: 51.5 deg (at least 55) at ff_rhigh
Not a sign-off. Schematic of bias
"""


def test_rows_and_figures_are_read():
    rows, figures = crossings.parse(OUTPUT, ["stab", "startup"], ["ss_rlow", "ff_rhigh"])
    assert [row["row"] for row in rows] == ["startup", "pm_diff"]
    assert rows[1]["status"] == "missed on the schematic"
    assert rows[1]["value"] == "51.5" and rows[1]["corner"] == "ff_rhigh"
    assert figures[("stab", "ss_rlow")]["pm_cm_deg"] == "70.1"


def test_runs_without_figures_are_listed():
    _, figures = crossings.parse(OUTPUT, ["stab", "startup"], ["ss_rlow", "ff_rhigh"])
    assert crossings.missing_runs(figures, ["stab", "startup"], ["ss_rlow", "ff_rhigh"]) == [
        ("stab", "ff_rhigh"), ("startup", "ff_rhigh")]
    text = crossings.render([], figures, ["stab"], ["ss_rlow", "ff_rhigh"], "a run", ["error: x"])
    assert "- stab at ff_rhigh" in text and "error: x" in text


@pytest.mark.parametrize("line", ["row pm_cm, met on the schematic: nan? deg (at least 55) at tt",
                                  "stab ss_rlow: pm_diff_deg=61.2, broken"])
def test_garbled_lines_fail(line):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse(line, ["stab"], ["ss_rlow", "tt"])
