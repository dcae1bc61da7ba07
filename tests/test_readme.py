# ------------------------------------------------------------------
# test_readme.py    The README's cell table against the views
# ------------------------------------------------------------------
import os
import shutil

import pytest

from ogtop.charlib import CharlibError

from conftest import CASES, ROOT, script

datasheet = script("doc/datasheet.py")
pin_access = script("flow/pin_access.py")
README = ROOT / "README.md"
SIX_SITES = CASES / "readme" / "a22oi_six_sites.md"
TYPICAL_LIB = f"ogtop_{datasheet.CORNERS[0]}.lib"


def flow_home():
    """The kit's platform folder, whose absence fails the test rather than skipping it."""
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME must be set to read the kit's hs LEF"
    return home


def misfits(readme, site_name="ogtop_site"):
    """Rows whose width is not the LEF SIZE of their cell over the width of the site in lef/site.lef."""
    site, _ = pin_access.site_size(ROOT / "lef" / "site.lef", site_name)
    rows = datasheet.table_rows(datasheet.readme_table(readme.read_text(), readme), readme)
    found = []
    for name, (_, sites, _) in rows.items():
        width, _ = datasheet.macro_sizes(datasheet.read(ROOT / "lef" / f"{name}.lef"))[name]
        if round(width * 1000) != sites * round(site * 1000):
            found.append(f"{name}: {sites} sites, LEF {width:g} um on {site:g} um sites")
    return found


# ------------------------------------------------------------------
# README against the committed views
# ------------------------------------------------------------------
def test_the_readme_table_is_the_one_written_from_the_views(rules):
    written = datasheet.cell_table(flow_home(), rules.row["site_width_um"])
    assert datasheet.readme_table(README.read_text(), README) == written


def test_the_readme_widths_are_the_lef_sizes():
    assert misfits(README) == []


def test_the_readme_names_every_cell_of_lef():
    rows = datasheet.table_rows(datasheet.readme_table(README.read_text(), README), README)
    assert sorted(rows) == sorted(path.stem for path in (ROOT / "lef").glob("ogtop__*.lef"))


def test_six_sites_where_the_lef_gives_five_is_told(rules):
    assert misfits(SIX_SITES) == ["ogtop__a22oi_1: 6 sites, LEF 2.4 um on 0.48 um sites"]
    written = datasheet.cell_table(flow_home(), rules.row["site_width_um"])
    assert datasheet.readme_table(SIX_SITES.read_text(), SIX_SITES) != written


def test_make_readme_rewrites_only_the_table(tmp_path, monkeypatch, rules):
    monkeypatch.setenv("FLOW_HOME", flow_home())
    readme = tmp_path / "README.md"
    shutil.copy(SIX_SITES, readme)
    assert datasheet.main(["--readme", str(readme)]) == 0
    text = readme.read_text()
    assert datasheet.readme_table(text, readme) == datasheet.cell_table(flow_home(), rules.row["site_width_um"])
    assert misfits(readme) == []
    old = SIX_SITES.read_text()
    start, end = datasheet.table_span(old, SIX_SITES)
    assert text.startswith(old[:start]) and text.endswith(old[end:])


def test_make_readme_needs_the_kit(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    readme = tmp_path / "README.md"
    shutil.copy(SIX_SITES, readme)
    assert datasheet.main(["--readme", str(readme)]) == 1
    assert "FLOW_HOME must be set" in capsys.readouterr().err
    assert readme.read_text() == SIX_SITES.read_text()


# ------------------------------------------------------------------
# Table writer
# ------------------------------------------------------------------
def test_widths_in_whole_sites():
    assert datasheet.whole_sites(2.40, 0.48, "a") == 5
    assert datasheet.whole_sites(0.48, 0.48, "a") == 1
    with pytest.raises(CharlibError, match="a: a width of 2.401 um is not a whole number of 0.48 um sites"):
        datasheet.whole_sites(2.401, 0.48, "a")
    with pytest.raises(CharlibError, match="not a whole number"):
        datasheet.whole_sites(2.399, 0.48, "a")


def test_liberty_functions_spaced():
    assert datasheet.spaced("!((A1&A2)|(B1&B2))", "a") == "!((A1 & A2) | (B1 & B2))"
    assert datasheet.spaced("!A", "a") == "!A"
    assert datasheet.spaced("A^B", "a") == "A ^ B"
    with pytest.raises(CharlibError, match="a: '\\+' in 'A\\+B' is not one of"):
        datasheet.spaced("A+B", "a")


def test_the_title_of_a_netlist(tmp_path):
    netlist = tmp_path / "ogtop__tap_1.spice"
    netlist.write_text("* ogtop__tap_1: ties the wells \n.subckt ogtop__tap_1 VGND VNB VPB VPWR\n")
    assert datasheet.title(netlist, "ogtop__tap_1") == "ties the wells"
    netlist.write_text(".subckt ogtop__tap_1 VGND VNB VPB VPWR\n")
    with pytest.raises(CharlibError, match="line 1 is not a title"):
        datasheet.title(netlist, "ogtop__tap_1")
    netlist.write_text("* ogtop__fill_1: rails\n")
    with pytest.raises(CharlibError, match="line 1 is not a title"):
        datasheet.title(netlist, "ogtop__tap_1")


@pytest.mark.parametrize("text, told", [
    ("no markers\n", "0 start and 0 end markers"),
    (f"{datasheet.TABLE_START}\n| x |\n", "1 start and 0 end markers"),
    (f"{datasheet.TABLE_START}\n{datasheet.TABLE_START}\n{datasheet.TABLE_END}\n", "2 start and 1 end markers"),
    (f"{datasheet.TABLE_END}\n| x |\n{datasheet.TABLE_START}\n", "comes before its start"),
])
def test_a_readme_without_one_pair_of_markers_fails(text, told):
    with pytest.raises(CharlibError, match=told):
        datasheet.readme_table(text, "README.md")


@pytest.mark.parametrize("row", [
    "| ogtop__inv_1 | Y = !A | two | 3 |",
    "| ogtop__inv_1 | Y = !A | 2 |",
    "| ogtop__inv_1 | Y = !A | 2 | 3 | 4 |",
    "| ogtop__inv_1 | Y = !A | 2 | |",
])
def test_a_garbled_row_fails(row):
    with pytest.raises(CharlibError, match="cannot read the row"):
        datasheet.table_rows(f"| Cell | Function | Sites | hs sites |\n{row}\n", "README.md")


def test_rows_with_an_escaped_bar_and_no_kit_cell():
    rows = datasheet.table_rows("| ogtop__a | Y = !(A \\| B) | 3 | none |\n", "README.md")
    assert rows == {"ogtop__a": ("Y = !(A \\| B)", 3, None)}


def test_a_table_without_rows_fails():
    with pytest.raises(CharlibError, match="has no row"):
        datasheet.table_rows("| Cell | Function | Sites | hs sites |\n|---|---|---|---|\n", "README.md")


# ------------------------------------------------------------------
# Table writer on a scratch library
# ------------------------------------------------------------------
KIT_LEF = "MACRO sky130_fd_sc_hs__inv_1\n  SIZE 1.440 BY 3.330 ;\nEND sky130_fd_sc_hs__inv_1\n"


@pytest.fixture
def library(tmp_path):
    """The committed views and netlists of the library, and a kit LEF of inv_1 alone."""
    root = tmp_path / "root"
    for folder in ("lef", "lib", "cells"):
        shutil.copytree(ROOT / folder, root / folder)
    kit = tmp_path / "flow"
    (kit / datasheet.KIT_HS_LEF).parent.mkdir(parents=True)
    (kit / datasheet.KIT_HS_LEF).write_text(KIT_LEF)
    return root, kit


def rows_of(table):
    return datasheet.table_rows(table, "table")


def test_cells_follow_the_library_order_then_their_names(library):
    root, kit = library
    order = list(rows_of(datasheet.cell_table(kit, 0.48, root, order=["ogtop__tap_1", "ogtop__inv_1"])))
    assert order == ["ogtop__tap_1", "ogtop__inv_1", "ogtop__a22oi_1", "ogtop__fill_1", "ogtop__nand2_1"]
    order = list(rows_of(datasheet.cell_table(kit, 0.48, root, order=["ogtop__inv_1", "ogtop__tap_1"])))
    assert order == ["ogtop__inv_1", "ogtop__tap_1", "ogtop__a22oi_1", "ogtop__fill_1", "ogtop__nand2_1"]


def test_a_kit_cell_missing_gives_none(library):
    root, kit = library
    rows = rows_of(datasheet.cell_table(kit, 0.48, root, order=[]))
    assert rows["ogtop__inv_1"][2] == 3
    assert rows["ogtop__a22oi_1"] == ("Y = !((A1 & A2) \\| (B1 & B2))", 5, None)
    assert rows["ogtop__tap_1"] == ("ties the n well to VPWR and the substrate to VGND", 1, None)


def test_a_redrawn_lef_changes_the_width(library):
    root, kit = library
    lef = root / "lef" / "ogtop__a22oi_1.lef"
    lef.write_text(lef.read_text().replace("SIZE 2.400 BY", "SIZE 2.880 BY"))
    assert rows_of(datasheet.cell_table(kit, 0.48, root, order=[]))["ogtop__a22oi_1"][1] == 6


def test_a_lef_without_a_liberty_cell_fails(library):
    root, kit = library
    shutil.copy(root / "lef" / "ogtop__inv_1.lef", root / "lef" / "ogtop__nor2_1.lef")
    lef = root / "lef" / "ogtop__nor2_1.lef"
    lef.write_text(lef.read_text().replace("ogtop__inv_1", "ogtop__nor2_1"))
    with pytest.raises(CharlibError, match=f"{TYPICAL_LIB} has no cell ogtop__nor2_1"):
        datasheet.cell_table(kit, 0.48, root, order=[])


def test_a_lef_of_another_macro_fails(library):
    root, kit = library
    shutil.copy(root / "lef" / "ogtop__inv_1.lef", root / "lef" / "ogtop__nor2_1.lef")
    with pytest.raises(CharlibError, match="no MACRO ogtop__nor2_1 with a SIZE"):
        datasheet.cell_table(kit, 0.48, root, order=[])


def test_a_width_off_the_site_grid_fails(library):
    root, kit = library
    lef = root / "lef" / "ogtop__inv_1.lef"
    lef.write_text(lef.read_text().replace("SIZE 0.960 BY", "SIZE 0.965 BY"))
    with pytest.raises(CharlibError, match="ogtop__inv_1.lef: a width of 0.965 um is not a whole number"):
        datasheet.cell_table(kit, 0.48, root, order=[])


@pytest.mark.parametrize("missing, told", [
    (datasheet.KIT_HS_LEF, "sky130_fd_sc_hs_merged.lef is missing"),
    (f"lib/{TYPICAL_LIB}", "no such Liberty file"),
    ("cells/ogtop__fill_1.spice", "ogtop__fill_1.spice is missing"),
])
def test_a_missing_input_fails(library, missing, told):
    root, kit = library
    (kit / missing if missing == datasheet.KIT_HS_LEF else root / missing).unlink()
    with pytest.raises(CharlibError, match=told):
        datasheet.cell_table(kit, 0.48, root, order=[])


def test_no_lef_fails(library):
    root, kit = library
    for path in (root / "lef").glob("ogtop__*.lef"):
        path.unlink()
    with pytest.raises(CharlibError, match="holds no ogtop__"):
        datasheet.cell_table(kit, 0.48, root, order=[])


def test_the_library_order_is_read_from_the_configuration(tmp_path):
    assert datasheet.library_order()[:3] == ["ogtop__inv_1", "ogtop__nand2_1", "ogtop__a22oi_1"]
    config = tmp_path / "ogtop.toml"
    config.write_text("[library]\nlayout = 'x'\n")
    with pytest.raises(CharlibError, match="no \\[library\\] list of cells"):
        datasheet.library_order(config)
