# ---------------------------------------------------------------------------
# test_count_faults.py   DRC report counting on known reports
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))

import count_faults  # noqa: E402

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>M1.b</name></category></categories>
 <items>
{items}
 </items>
</report-database>
"""

ITEM = "  <item><category>M1.b</category><cell>nwr_regs</cell></item>"

DRT = """violation type: Short
\tsrcs: net:photon_gray\\[6\\] net:VDD
\tbbox = (33.4550, 102.7950) - (33.6450, 103.0050) on Layer Metal1
violation type: Metal Spacing
\tsrcs: net:_044_
\tbbox = (21.7050, 104.4350) - (21.8550, 104.7250) on Layer Metal1
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


# ---------------------------------------------------------------------------
# KLayout report databases
# ---------------------------------------------------------------------------

def test_lyrdb_items_add_up_over_files(tmp_path):
    first = write(tmp_path, "a.lyrdb", LYRDB.format(items="\n".join([ITEM] * 3)))
    second = write(tmp_path, "b.lyrdb", LYRDB.format(items=ITEM))
    assert count_faults.count_lyrdb([first, second]) == 4
    assert count_faults.count_lyrdb([second, first]) == 4


def test_clean_lyrdb_is_zero(tmp_path):
    assert count_faults.count_lyrdb([write(tmp_path, "a.lyrdb", LYRDB.format(items=""))]) == 0


def test_cut_lyrdb_fails(tmp_path):
    text = LYRDB.format(items=ITEM)
    path = write(tmp_path, "a.lyrdb", text[: len(text) // 2])
    with pytest.raises(count_faults.ReportError):
        count_faults.count_lyrdb([path])


def test_lyrdb_without_items_fails(tmp_path):
    path = write(tmp_path, "a.lyrdb", "<report-database><categories/></report-database>")
    with pytest.raises(count_faults.ReportError):
        count_faults.count_lyrdb([path])


# ---------------------------------------------------------------------------
# check_drc reports
# ---------------------------------------------------------------------------

def test_drt_counts_violations(tmp_path):
    assert count_faults.count_drt(write(tmp_path, "drc.rpt", DRT)) == 2


def test_empty_drt_report_is_zero(tmp_path):
    assert count_faults.count_drt(write(tmp_path, "drc.rpt", "")) == 0


def test_cut_drt_report_fails(tmp_path):
    path = write(tmp_path, "drc.rpt", DRT.rsplit("\tbbox", 1)[0])
    with pytest.raises(count_faults.ReportError):
        count_faults.count_drt(path)


def test_foreign_drt_line_fails(tmp_path):
    path = write(tmp_path, "drc.rpt", "[ERROR DRT-0001] something else\n" + DRT)
    with pytest.raises(count_faults.ReportError):
        count_faults.count_drt(path)


def test_missing_report_fails(tmp_path):
    assert count_faults.main(["drt", str(tmp_path / "none.rpt")]) == 1
    assert count_faults.main(["lyrdb", str(tmp_path / "none.lyrdb")]) == 1
