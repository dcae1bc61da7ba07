# ------------------------------------------------------------------
# test_kit.py       The kit's reference cell, extracted by signoff
# ------------------------------------------------------------------
import re

import pytest

from ogtop.study import StudyError
from ogtop.study.kit import REFERENCE, extract, extract_c_only


def test_the_kit_s_a22oi_1_is_extracted(tmp_path):
    netlist = extract(REFERENCE, tmp_path)
    text = netlist.read_text()
    assert re.search(rf"^\.subckt {REFERENCE} A1 A2 B1 B2 VGND VNB VPB VPWR Y$", text, re.M)
    assert text.count("sky130_fd_pr__pfet_01v8_hvt") == 4 and text.count("sky130_fd_pr__nfet_01v8 ") == 4
    assert (tmp_path / "kit.toml").read_text().startswith("# kit.toml: written by")
    assert re.search(r"^R\S* ", text, re.M), "the reference cell is extracted with resistance"


def test_the_library_s_a22oi_1_is_extracted_with_capacitance_alone(tmp_path):
    text = extract_c_only("ogtop__a22oi_1", tmp_path).read_text()
    assert re.search(r"^\.subckt ogtop__a22oi_1 ", text, re.M) and re.search(r"^C\S* ", text, re.M)
    assert not re.search(r"^R\S* ", text, re.M)


def test_a_cell_the_kit_lacks_fails(tmp_path):
    with pytest.raises(StudyError, match="signoff extract of sky130_fd_sc_hd__nokit_1 failed"):
        extract("sky130_fd_sc_hd__nokit_1", tmp_path)
