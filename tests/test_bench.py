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


# --- gotref_vcore's ports and the nets that join them (one file holds the core's wiring) ---

ROOT = Path(__file__).resolve().parents[1]
SMALL_CELL = """* a cell of three ports
.subckt gotref_vcore a b
+ c
m1 a b c c nch
.ends gotref_vcore
"""
SMALL_CORE = """.subckt gotref_core vdd vss out
* the core's wiring
xv n1 vss
+ out gotref_vcore
.ends gotref_core
"""


def test_core_nets_known_answer():
    # continuation lines joined, comments dropped, the ground named 0 as benches name it
    assert gb.core_nets(SMALL_CELL, SMALL_CORE) == [("a", "n1"), ("b", "0"), ("c", "out")]


def test_core_nets_garbled_fail():
    with pytest.raises(gm.BadDataError):      # a net short
        gb.core_nets(SMALL_CELL, SMALL_CORE.replace("xv n1 vss", "xv vss"))
    with pytest.raises(gm.BadDataError):      # a net too many
        gb.core_nets(SMALL_CELL, SMALL_CORE.replace("xv n1 vss", "xv n1 n2 vss"))
    with pytest.raises(gm.BadDataError):      # no instance
        gb.core_nets(SMALL_CELL, SMALL_CORE.replace("gotref_vcore", "other"))
    with pytest.raises(gm.BadDataError):      # two instances
        gb.core_nets(SMALL_CELL, SMALL_CORE.replace(".ends", "xw n1 vss out gotref_vcore\n.ends"))
    with pytest.raises(gm.BadDataError):      # no definition
        gb.core_nets(SMALL_CELL.replace("gotref_vcore a", "other a"), SMALL_CORE)
    with pytest.raises(gm.BadDataError):      # a port twice
        gb.core_nets(SMALL_CELL.replace("+ c", "+ a"), SMALL_CORE)
    with pytest.raises(gm.BadDataError):      # a continuation with nothing before it
        gb.logical_lines("+ a b\n")


def test_macro_nets_of_the_project():
    nets = gb.macro_nets(ROOT)
    # the pairs that gotref_core joins: loop pairs, feeds, and the copies into the string
    pairs = dict(nets)
    assert pairs["vss"] == "0" and pairs["vddp"] == "vdd"
    assert pairs["vga"] == pairs["vg"] == "vg" and pairs["xm"] == pairs["x"] == "x"
    assert pairs["ms"] == pairs["c2"] == pairs["c2m"] == "c2"
    assert pairs["isp"] == pairs["isc"] == "isum"
    assert [p for p, _ in nets][:5] == ["vdd", "vddp", "vdda", "vddc", "vss"]


def test_vcore_instance_overrides(tmp_path):
    line = gb.vcore_instance({"isp": "isp", "isc": "isc"}, ROOT).split()
    ports = [p for p, _ in gb.macro_nets(ROOT)]
    assert line[0] == "xvcore" and line[-1] == "gotref_vcore" and len(line) == len(ports) + 2
    assert line[1 + ports.index("isp")] == "isp" and line[1 + ports.index("isc")] == "isc"
    assert line[1 + ports.index("vss")] == "0"
    with pytest.raises(gm.BadDataError):      # no such port
        gb.vcore_instance({"nope": "n"}, ROOT)
    with pytest.raises(gm.BadDataError):      # the files missing
        gb.vcore_instance(None, tmp_path)


def test_plain_decks_join_every_port():
    # the plain decks that instantiate the core (branch, vcore) and gotref_core itself give
    # gotref_vcore as many nets as it has ports
    n = len(gb.vcore_ports((ROOT / gb.VCORE).read_text()))
    found = 0
    for path in sorted((ROOT / "benches").glob("*.sp")) + [ROOT / gb.CORE]:
        for line in gb.logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower().startswith("x") and words[-1].lower() == "gotref_vcore":
                assert len(words) - 2 == n, f"{path.name}: {len(words) - 2} nets for {n} ports"
                found += 1
    assert found >= 3


# --- Vref over temperature from one dc sweep (tc and model benches) ---

class _Corner:
    def __init__(self, d):
        self.dir, self.vdd, self.header, self.netlist = d, 1.0, d / "h.spice", d / "n.spice"

    def gives_vcore(self):
        return False


def _fake_sweep(monkeypatch, rows):
    """simulate() stand-in: writes rows (temp, vref, dp) as ngspice's wrdata would."""
    seen = {}

    def simulate(name, text, corner):
        seen["text"] = text
        if rows is not None:
            (corner.dir / f"{name}.txt").write_text(
                "".join(f" {t:.8e}  {v:.8e}  {t:.8e}  {d:.8e}\n" for t, v, d in rows))
        return ""
    monkeypatch.setattr(gb, "simulate", simulate)
    return seen


def test_vref_over_temperature_known_answer(tmp_path, monkeypatch):
    temps = [-40, -35, -30]
    seen = _fake_sweep(monkeypatch, [(-40, 0.401, 0.08), (-35, 0.402, 0.08), (-30, 0.399, 0.09)])
    v = gb.vref_over_temperature(_Corner(tmp_path), 14, temps, "sw", "title")
    assert list(v) == [0.401, 0.402, 0.399]
    assert "dc temp -40 -30 5" in seen["text"] and "wrdata sw.txt v(vref)" in seen["text"]


@pytest.mark.parametrize("rows, err", [
    ([(-40, 0.401, 0.08), (-35, 0.212, 0.0027), (-30, 0.399, 0.09)], gm.SpecError),   # dead point
    ([(-40, 0.401, 0.08), (-35, 0.55, 0.09), (-30, 0.399, 0.09)], gm.SpecError),      # vref out of range
    ([(-40, 0.401, 0.08), (-30, 0.402, 0.08), (-35, 0.399, 0.09)], gm.BadDataError),  # wrong order
    ([(-40, 0.401, 0.08), (-35, 0.402, 0.08)], gm.BadDataError),                      # a point short
    (None, gm.BadDataError),                                                          # no file written
])
def test_vref_over_temperature_bad_runs_fail(tmp_path, monkeypatch, rows, err):
    _fake_sweep(monkeypatch, rows)
    with pytest.raises(err):
        gb.vref_over_temperature(_Corner(tmp_path), 14, [-40, -35, -30], "sw", "title")


def test_vref_over_temperature_stale_file_not_read(tmp_path, monkeypatch):
    # a file left by an earlier run is removed before the simulation, so a run that
    # writes nothing fails instead of reading old numbers
    (tmp_path / "sw.txt").write_text(" -4e1 0.4 -4e1 0.08\n -3.5e1 0.4 -3.5e1 0.08\n -3e1 0.4 -3e1 0.08\n")
    _fake_sweep(monkeypatch, None)
    with pytest.raises(gm.BadDataError):
        gb.vref_over_temperature(_Corner(tmp_path), 14, [-40, -35, -30], "sw", "title")


@pytest.mark.parametrize("vref, dp", [(0.4, 0.0027), (0.212, 0.08), (0.55, 0.08)])
def test_require_running_fails_a_dead_or_wild_point(vref, dp):
    with pytest.raises(gm.SpecError):
        gb.require_running(vref, dp, 15, "x")


def test_require_running_passes_a_running_point():
    gb.require_running(0.4, 0.08, 15, "x")
