"""Tests of model/defaults.py, which writes the model's built-in parameters from the model
bench's file: a block written from the hand-worked parameters gives the hand-worked Vref in
Icarus with no file; the committed block is as the script writes it; garbled files and
blocks fail."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import defaults  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
SV = ROOT / "model" / "gotref_model.sv"


def icarus_sweep(tmp_path, sv, *args):
    """The model bench's sweep with the model source sv; its 'point' lines read."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are needed (Icarus Verilog)"
    out = tmp_path / "tb.vvp"
    srcs = [ROOT / "rtl" / "gotref_trim.sv", sv, ROOT / "benches" / "model_tb.sv"]
    subprocess.run([iverilog, "-g2012", "-o", str(out)] + [str(s) for s in srcs], check=True)
    run = subprocess.run([vvp, "-n", str(out)] + list(args), stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, check=True)
    return model.read_model_points(run.stdout.decode(), model.TEMPS)


def test_read_params_known_answer():
    p = defaults.read_params(CASES / "hand.params")
    assert list(p) != [] and sorted(p) == sorted(model.PARAM_NAMES)
    assert p["r1_27"] == 400e3 and p["k_rt"] == 0.75 and p["vgs_0"] == 0.35


@pytest.mark.parametrize("name", ["bad_missing.params", "bad_unknown.params", "bad_twice.params",
                                  "bad_unit.params", "bad_number.params", "bad_nan.params",
                                  "bad_no_value.params", "no_such_file.params"])
def test_read_params_garbled(name):
    with pytest.raises(defaults.DefaultsError):
        defaults.read_params(CASES / name)


def test_sv_real():
    assert defaults.sv_real(1) == "1.0"
    assert defaults.sv_real(400e3) == "400000.0"
    assert defaults.sv_real(-1.5e-7) == "-1.5e-07"
    assert float(defaults.sv_real(0.1 + 0.2)) == 0.1 + 0.2
    for bad in (float("nan"), float("inf")):
        with pytest.raises(defaults.DefaultsError):
            defaults.sv_real(bad)


def test_written_block_is_the_hand_worked_vref(tmp_path):
    # hand.params at code 14, 1.1 V, 25 C gives 404.1509 mV (worked in tests/test_model.py);
    # written in as the built-in values, the model gives it with no file
    sv = tmp_path / "gotref_model.sv"
    sv.write_text(defaults.rewrite(SV.read_text(), defaults.read_params(CASES / "hand.params")))
    v = icarus_sweep(tmp_path, sv, "+code=14", "+vdd=1.1")
    assert v[model.TEMPS.index(25)] == pytest.approx(0.4041509, abs=2e-7)
    with_file = icarus_sweep(tmp_path, sv, f"+gotref_params={CASES / 'tt.params'}", "+code=14",
                             "+vdd=1.1")
    assert with_file[model.TEMPS.index(25)] != pytest.approx(0.4041509, abs=1e-3)


def test_rewrite_reads_back():
    tt = defaults.read_params(CASES / "tt.params")
    text = defaults.rewrite(SV.read_text(), tt)
    assert defaults.written(text) == tt
    assert defaults.rewrite(text, tt) == text
    assert text.count(defaults.BEGIN) == 1 and text.count(defaults.END) == 1


def test_committed_block_as_written():
    text = SV.read_text()
    assert defaults.rewrite(text, defaults.written(text)) == text


def test_model_runs_on_its_block(tmp_path):
    # the built-in values the model runs on are those of its marked block
    path = tmp_path / "block.params"
    model.write_params(path, defaults.written(SV.read_text()), "the committed block")
    assert icarus_sweep(tmp_path, SV, "+code=16", "+vdd=1.0") == pytest.approx(
        icarus_sweep(tmp_path, SV, f"+gotref_params={path}", "+code=16", "+vdd=1.0"), rel=1e-12)


def test_markers_garbled():
    text = SV.read_text()
    for bad in (text.replace(defaults.END, ""),
                text.replace(defaults.BEGIN, ""),
                text + defaults.BEGIN + "\n",
                text.replace(defaults.BEGIN, "@@").replace(defaults.END, defaults.BEGIN)
                    .replace("@@", defaults.END)):
        with pytest.raises(defaults.DefaultsError):
            defaults.written(bad)
        with pytest.raises(defaults.DefaultsError):
            defaults.rewrite(bad, defaults.read_params(CASES / "hand.params"))


def test_block_garbled():
    text = SV.read_text()
    line = next(x for x in text.splitlines() if x.startswith("    real k_rt"))
    for bad in (text.replace(line + "\n", ""),                      # one missing
                text.replace(line, line + "\n" + line),             # one twice
                text.replace(line, line.replace("= ", "= 0.7x"))):  # not a number
        with pytest.raises(defaults.DefaultsError):
            defaults.written(bad)


def test_main(tmp_path):
    sv = tmp_path / "m.sv"
    sv.write_text(SV.read_text())
    script = str(ROOT / "model" / "defaults.py")
    run = subprocess.run([sys.executable, script, str(CASES / "hand.params"), str(sv)],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert run.returncode == 0, run.stdout
    assert defaults.written(sv.read_text()) == defaults.read_params(CASES / "hand.params")
    before = sv.read_text()
    for args in ([str(CASES / "bad_twice.params"), str(sv)], [], [str(tmp_path / "none"), str(sv)]):
        run = subprocess.run([sys.executable, script] + args, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT)
        assert run.returncode != 0
    assert sv.read_text() == before
