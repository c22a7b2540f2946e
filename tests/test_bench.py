"""Tests of the deck assembly shared by the command benches (benches/gotref_bench.py):
the passives rewrite of signoff's header, and which netlist defines gotref_vcore."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gotref_bench as gb  # noqa: E402
import gotref_meas as gm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "bench"
HEADER = (CASES / "header.spice").read_text()


def libs(text):
    return [line.split()[-1] for line in text.splitlines() if line.startswith(".lib")]


def test_passives_known_answer():
    assert libs(gb.passives_header(HEADER, "bcs")) == ["mos_tt", "res_bcs", "cap_bcs", "hbt_typ"]
    assert libs(gb.passives_header(HEADER, "wcs")) == ["mos_tt", "res_wcs", "cap_wcs", "hbt_typ"]
    # "corner" leaves the header as it is
    assert gb.passives_header(HEADER, "corner") == HEADER


def test_passives_both_ways_and_mismatch_kept():
    wcs = gb.passives_header(HEADER, "wcs")
    # from one end to the other and back: only the two lines change
    back = gb.passives_header(gb.passives_header(wcs, "bcs"), "wcs")
    assert back == wcs
    assert libs(gb.passives_header(wcs, "bcs"))[1:3] == ["res_bcs", "cap_bcs"]
    mm = HEADER.replace("res_typ", "res_typ_mismatch").replace("cap_typ", "cap_typ_mismatch")
    assert libs(gb.passives_header(mm, "bcs"))[1:3] == ["res_bcs_mismatch", "cap_bcs_mismatch"]
    # the rest of the header is untouched
    assert gb.passives_header(HEADER, "bcs").replace("_bcs", "_typ") == HEADER


def test_passives_garbled_inputs_fail():
    with pytest.raises(gm.BadDataError):
        gb.passives_header(HEADER, "typ")                  # not a passives choice
    with pytest.raises(gm.BadDataError):
        gb.passives_header(HEADER, "")
    no_res = "\n".join(x for x in HEADER.splitlines() if "cornerRES" not in x)
    with pytest.raises(gm.BadDataError):
        gb.passives_header(no_res, "bcs")                  # no res line
    with pytest.raises(gm.BadDataError):
        gb.passives_header(no_res, "corner")               # not even left as it is
    two_cap = HEADER + ".lib /kit/models/cornerCAP.lib cap_wcs\n"
    with pytest.raises(gm.BadDataError):
        gb.passives_header(two_cap, "wcs")                 # ambiguous
    with pytest.raises(gm.BadDataError):
        gb.passives_header(HEADER.replace("res_typ", "res_stat"), "bcs")   # unknown section
    with pytest.raises(gm.BadDataError):
        gb.passives_header(None, "bcs")


def test_defines_vcore(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt gotref_ptat vdd vss vg dp dn\n.ends\n")
    assert not gb.defines_vcore(cells)
    # a cell whose name only starts the same is not the core
    cells.write_text("* cells\n.SUBCKT gotref_vcore_dummy a b\n.ends\n")
    assert not gb.defines_vcore(cells)
    cells.write_text("* cells\n.SUBCKT gotref_vcore vdd vddp\n.ends\n")
    assert gb.defines_vcore(cells)
    # given through an include, as signoff does for a cell with its own netlist
    inner = tmp_path / "vcore.spice"
    inner.write_text(".subckt gotref_vcore vdd vddp\n.ends\n")
    cells.write_text(f'* cells\n.include "{inner}"\n')
    assert gb.defines_vcore(cells)
    with pytest.raises(gm.BadDataError):
        gb.defines_vcore(tmp_path / "missing.spice")


def test_text_params_left_out_of_own_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER + ".param passives=bcs\n.param state=zero\n.param tramp=10u\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.0", "SIGNOFF_TEMP": "27",
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist)}
    c = gb.Corner(env)
    text = c.header.read_text()
    assert c.header != header
    assert ".param passives" not in text and ".param state" not in text
    assert ".param tramp=10u" in text and ".param vdd=1.0" in text
    # a header without them is used as signoff wrote it
    header.write_text(HEADER)
    assert gb.Corner(env).header == header
