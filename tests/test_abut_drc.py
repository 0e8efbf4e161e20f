import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lyrdb"

spec = importlib.util.spec_from_file_location("abut_drc", ROOT / "tools" / "abut_drc.py")
abut_drc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(abut_drc)


def variant(tmp_path, old, new):
    text = (CASES / "two_rules.lyrdb").read_text()
    assert old in text
    path = tmp_path / "variant.lyrdb"
    path.write_text(text.replace(old, new))
    return path


def test_items_counted_by_category():
    assert abut_drc.count_items(CASES / "two_rules.lyrdb") == {"M1.b": 2, "pSD.b": 1}


def test_rule_without_items_counts_zero(tmp_path):
    path = variant(tmp_path, "<category>'pSD.b'</category>", "<category>'M1.b'</category>")
    assert abut_drc.count_items(path) == {"M1.b": 3, "pSD.b": 0}


def test_nested_category(tmp_path):
    nested = "<categories>\n  <category>\n   <name>b</name>\n  </category>\n   </categories>"
    path = variant(tmp_path, "<name>pSD.b</name>\n   <description>Min. pSD space</description>\n   <categories>\n   </categories>",
                   "<name>pSD</name>\n   " + nested)
    path.write_text(path.read_text().replace("<category>'pSD.b'</category>", "<category>pSD.b</category>"))
    assert abut_drc.count_items(path) == {"M1.b": 2, "pSD": 0, "pSD.b": 1}


def test_garbled_database_fails():
    with pytest.raises(abut_drc.AbutError, match="not a readable results database"):
        abut_drc.count_items(CASES / "garbled.lyrdb")


def test_missing_database_fails(tmp_path):
    with pytest.raises(abut_drc.AbutError):
        abut_drc.count_items(tmp_path / "none.lyrdb")


def test_unknown_category_fails(tmp_path):
    path = variant(tmp_path, "<category>'pSD.b'</category>", "<category>'NW.b'</category>")
    with pytest.raises(abut_drc.AbutError, match="unknown category 'NW.b'"):
        abut_drc.count_items(path)


def test_item_without_category_fails(tmp_path):
    path = variant(tmp_path, "<category>'pSD.b'</category>", "")
    with pytest.raises(abut_drc.AbutError, match="names no category"):
        abut_drc.count_items(path)


def test_other_xml_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text("<?xml version='1.0'?>\n<layer-properties/>\n")
    with pytest.raises(abut_drc.AbutError, match="not <report-database>"):
        abut_drc.count_items(path)


def test_no_items_section_fails(tmp_path):
    text = (CASES / "two_rules.lyrdb").read_text()
    path = tmp_path / "cut.lyrdb"
    path.write_text(text[:text.index(" <items>")] + "</report-database>\n")
    with pytest.raises(abut_drc.AbutError, match="no <items>"):
        abut_drc.count_items(path)


def test_missing_gds_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert abut_drc.main() == 1
    assert "build/gds/fd_ecl_latch.gds, build/gds/fd_ecl_div2.gds" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_every_slice_meets_itself_and_every_other():
    rows = abut_drc.pairs(("A", "B", "C"))
    assert len(rows) == 3 * 3 + 3 * 2
    for cell in "ABC":
        assert {(cell, False, cell, False), (cell, False, cell, True), (cell, True, cell, False)} <= set(rows)
    assert ("A", False, "B", False) in rows and ("B", False, "A", False) in rows
