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


def test_layouts_keep_within_the_emitter_limit():
    rows = abut_drc.pairs(("A", "B"))
    count = {"A": 1000, "B": 1500}
    groups = abut_drc.batches(rows, count, limit=4000)
    assert [row for group in groups for row in group] == rows
    sums = [sum(count[row[0]] + count[row[2]] for row in group) for group in groups]
    assert all(total <= 4000 for total in sums)
    # a layout fills to the limit itself and not one emitter past it
    assert abut_drc.batches([("A", False, "A", False)] * 2, {"A": 1000}, limit=4000) == [[("A", False, "A", False)] * 2]
    assert len(abut_drc.batches([("A", False, "A", False)] * 2, {"A": 1000}, limit=3999)) == 2


def test_pair_past_the_emitter_limit_fails():
    with pytest.raises(abut_drc.AbutError, match="more than 4000"):
        abut_drc.batches([("A", False, "B", False)], {"A": 2000, "B": 2001}, limit=4000)


def write_netlist(root, text):
    folder = root / "build" / "cells" / "fd_x"
    folder.mkdir(parents=True)
    (folder / "fd_x.spice").write_text(text)


def test_emitters_sum_the_nx_of_the_netlist(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_netlist(tmp_path, ".subckt fd_x a b\nxq1 a b c 0 npn13G2 Nx=10\nxq2 a b c 0 npn13G2 Nx=3\n"
                            "xr1 a b 0 rppd w=0.5e-6 l=1e-6\n.ends\n")
    assert abut_drc.emitters("fd_x") == 13


@pytest.mark.parametrize("text", ["xq1 a b c 0 npn13G2\n", "xq1 a b c 0 npn13G2 Nx=2.5\n", "xr1 a b 0 rppd w=1 l=1\n"])
def test_garbled_or_empty_netlist_fails(tmp_path, monkeypatch, text):
    monkeypatch.chdir(tmp_path)
    write_netlist(tmp_path, text)
    with pytest.raises(abut_drc.AbutError):
        abut_drc.emitters("fd_x")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(abut_drc.AbutError, match="missing"):
        abut_drc.emitters("fd_x")
