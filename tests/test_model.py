"""Tests of the model bench (benches/model.py) and the real-number model
(model/gotref_model.sv): the parameter extraction and the comparison, each with a known
answer; the worst point in both orders; missing and garbled inputs; and the model itself
in Icarus against Vref worked out by hand and against the header's equations."""

import math
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import defaults  # noqa: E402
import gotref_meas as gm  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
K_OVER_Q = 1.380649e-23 / 1.602176634e-19


TT = defaults.read_params(CASES / "tt.params")
HAND = defaults.read_params(CASES / "hand.params")


# the equations, again
# Written from the model's header, independently of the model's code: I_C is found by
# bisection, not by the model's fixed-point loop.

def leak(temp_c):
    t = temp_c + 273.15
    return (t / 398.15) ** 3 * math.exp(1.12 / K_OVER_Q * (1 / 398.15 - 1 / t))


def terms(p, temp_c):
    """The header's three kinds of temperature term at temp_c: res(n), a resistor with
    its quadratic TC; factor(n), quadratic plus leak; small(n), linear plus leak."""
    dt, lk = temp_c - 27.0, leak(temp_c)

    def res(n):
        return p[n + "_27"] * (1 + p[n + "_tc1"] * dt + p[n + "_tc2"] * dt * dt)

    def factor(n):
        return p[n + "_0"] + p[n + "_1"] * dt + p[n + "_2"] * dt * dt + p[n + "_lk"] * lk

    def small(n):
        return p[n + "_0"] + p[n + "_1"] * dt + p[n + "_lk"] * lk

    return res, factor, small


def currents(p, temp_c):
    """(I_P, I_C, V_GS, r, V(rt), R2) at temp_c from the parameters p."""
    t, dt = temp_c + 273.15, temp_c - 27.0
    lk = leak(temp_c)
    vt = K_OVER_Q * t
    res, factor, _ = terms(p, temp_c)

    r2 = res("r2")
    rpar = p["rpar_27"] * r2 / p["r2_27"]
    ip = factor("mp") * vt * math.log(8) / res("r1")
    vgs = p["vgs_0"] + p["vgs_1"] * dt + p["vgs_c"] * (t * math.log(t / 300.15) - dt) + p["vgs_lk"] * lk

    def excess(ic):          # I_C minus what it sets on R2
        r = factor("nk") * vt * math.log(8 * ip / ic)
        return ic - (vgs + p["k_rt"] * r + ip * rpar) / r2

    lo, hi = 1e-12, 1e-3
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if excess(mid) < 0 else (lo, mid)
    ic = math.sqrt(lo * hi)
    r = factor("nk") * vt * math.log(8 * ip / ic)
    return ip, ic, vgs, r, p["k_rt"] * r + ip * rpar, r2


def vref_eq(p, code, vdd, temp_c):
    res, factor, small = terms(p, temp_c)
    ip, ic, *_ = currents(p, temp_c)
    isp, isc = factor("wp") * ip, factor("wc") * ic
    g = isp * small("lamp") + isc * small("lamc")
    rs, rb = res("rs"), res("rb")
    # v_top = rs * (isp + isc + g (v_top - v_fix)), solved for v_top
    v_top = rs * (isp + isc - g * p["v_fix"]) / (1 - rs * g)
    i_sum = isp + isc + g * (v_top - p["v_fix"])
    v_tap = (i_sum + small("ilk")) * (rb + code * (rs - rb) / 31)
    return v_tap * (1 + small("line") * (vdd - p["vdd_par"]))


def block_data(p, vdd=1.0):
    """Block simulations as the equations give them at BLOCK_TEMPS: (core, string)."""
    temps = model.BLOCK_TEMPS
    core = {case: {q: [] for q in ("ip", "ic", "isp", "isc", "vx", "vrt", "vr", "dp")}
            for case in ("fix", "lo", "hi", "s_lo", "s_hi")}
    string = {cur: {q: [] for q in ("top", "t0", "vref", "r1")} for cur in ("a", "b")}
    for temp in temps:
        res, factor, small = terms(p, temp)
        ip, ic, vgs, r, vrt, r2 = currents(p, temp)
        isp, isc = factor("wp") * ip, factor("wc") * ic
        outs = {"fix": (p["v_fix"], vdd), "lo": (model.V_FIX - model.V_STEP, vdd),
                "hi": (model.V_FIX + model.V_STEP, vdd), "s_lo": (p["v_fix"], model.LINE_VDD[0]),
                "s_hi": (p["v_fix"], model.LINE_VDD[1])}
        for case, (vo, supply) in outs.items():
            line = 1 + small("line") * (supply - vdd)
            q = core[case]
            q["ip"].append(ip)
            q["ic"].append(ic)
            q["isp"].append(isp * (1 + small("lamp") * (vo - p["v_fix"])) * line)
            q["isc"].append(isc * (1 + small("lamc") * (vo - p["v_fix"])) * line)
            q["vx"].append(vgs + vrt)
            q["vrt"].append(vrt)
            q["vr"].append(r)
            q["dp"].append(0.08)
        rs, rb = res("rs"), res("rb")
        r16 = rb + 16 * (rs - rb) / 31
        ilk = small("ilk")
        for cur, i in zip(("a", "b"), model.I_TEST):
            s = string[cur]
            s["top"].append(i * rs + ilk * r16)
            s["t0"].append((i + ilk) * rb)
            s["vref"].append((i + ilk) * r16)
            s["r1"].append(i * res("r1"))
    to_np = lambda d: {k: {q: np.array(v) for q, v in x.items()} for k, x in d.items()}  # noqa: E731
    return to_np(core), to_np(string)


# extraction

def test_leak_shape_known_answer():
    assert model.leak_shape(125.0) == pytest.approx(1.0, rel=1e-12)
    # by hand: (300.15/398.15)^3 * exp(1.12/8.617e-5 * (1/398.15 - 1/300.15)) = 0.4284 * 2.35e-5
    assert model.leak_shape(27.0) == pytest.approx(1.007e-5, rel=0.01)
    assert np.all(np.diff(model.leak_shape(np.arange(-40.0, 126.0, 5.0))) > 0)


def test_fit_rppd_known_answer():
    t = np.array(model.BLOCK_TEMPS)
    dt = t - 27.0
    r = 1.0e6 * (1 + 170e-6 * dt + 0.4e-6 * dt * dt)
    assert model.fit_rppd(t, r, "r") == pytest.approx((1.0e6, 170e-6, 0.4e-6), rel=1e-9)
    assert model.fit_rppd(t, 2 * r, "r")[0] == pytest.approx(2.0e6, rel=1e-9)
    falling = 1.0e6 * (1 - 170e-6 * dt)
    assert model.fit_rppd(t, falling, "r")[1] == pytest.approx(-170e-6, rel=1e-9)


def test_fit_rppd_garbled():
    t = np.array(model.BLOCK_TEMPS)
    r = 1.0e6 * (1 + 170e-6 * (t - 27.0))
    bent = r.copy()
    bent[2] *= 1.001                                   # off a quadratic by 1000 ppm
    for bad in (bent, -r, r[:4], np.append(r[:4], np.nan)):
        with pytest.raises(gm.BadDataError):
            model.fit_rppd(t, bad, "r")


def test_extract_known_answer():
    core, string = block_data(TT)
    got = model.extract(model.BLOCK_TEMPS, core, string, 1.0, TT["vdd_min"])
    assert list(got) == model.PARAM_NAMES
    for name in model.PARAM_NAMES:
        # a term's size at its largest over the range, so that tiny TC terms are held to
        # what they contribute
        span = {"1": 98.0, "2": 98.0 ** 2, "tc1": 98.0, "tc2": 98.0 ** 2}.get(name.rsplit("_", 1)[-1], 1.0)
        scale = max(abs(TT[name]) * span, 1e-12 if name.startswith("ilk") else 1e-9)
        assert abs(got[name] - TT[name]) * span <= 1e-6 * scale + 1e-15, name


def test_extract_factor_two_and_sign():
    core, string = block_data(TT)
    core["fix"]["ip"] = core["fix"]["ip"] * 2         # twice the PTAT current: twice m_P
    p = model.extract(model.BLOCK_TEMPS, core, string, 1.0, 0.69)
    assert p["mp_0"] == pytest.approx(2 * TT["mp_0"], rel=1e-6)
    core, string = block_data(TT)
    core["lo"], core["hi"] = core["hi"], core["lo"]    # outputs swapped: the slope's sign flips
    p = model.extract(model.BLOCK_TEMPS, core, string, 1.0, 0.69)
    assert p["lamp_0"] == pytest.approx(-TT["lamp_0"], rel=1e-6)
    assert p["lamc_0"] == pytest.approx(-TT["lamc_0"], rel=1e-6)


def test_extract_missing_and_garbled():
    def fails(edit):
        core, string = block_data(TT)
        edit(core, string)
        with pytest.raises(gm.BadDataError):
            model.extract(model.BLOCK_TEMPS, core, string, 1.0, 0.69)

    fails(lambda c, s: c["fix"].pop("vr"))
    fails(lambda c, s: c.pop("s_hi"))
    fails(lambda c, s: s["b"].pop("t0"))
    fails(lambda c, s: c["fix"].__setitem__("ic", c["fix"]["ic"][:4]))
    fails(lambda c, s: c["fix"]["vx"].__setitem__(2, np.nan))
    fails(lambda c, s: c["fix"].__setitem__("ip", -c["fix"]["ip"]))
    fails(lambda c, s: s["b"].__setitem__("vref", s["b"]["vref"] * 1.01))   # tap 16 moved
    fails(lambda c, s: c["fix"].__setitem__("vrt", c["fix"]["vrt"] * 0 - 0.01))  # no divider


def test_fit_divider_known_answer():
    vr = np.array([0.040, 0.045, 0.050, 0.056, 0.062])
    ipr = np.array([124e-9, 137e-9, 150e-9, 163e-9, 177e-9])
    vrt = 0.75 * vr + 76e3 * ipr
    assert model.fit_divider(vr, ipr, vrt) == pytest.approx((0.75, 76e3), rel=1e-9)
    with pytest.raises(gm.BadDataError):
        model.fit_divider(vr, ipr, -vrt)
    with pytest.raises(gm.BadDataError):
        model.fit_divider(vr[:2], ipr[:2], vrt[:2])


def test_supply_floor_known_answer():
    v = np.round(np.arange(1.0, 0.595, -0.01), 3)
    i = np.where(v >= 0.70, 466e-9, 466e-9 * (1 - 0.02 * (0.70 - v) / 0.01))
    dp = np.full(v.size, 0.08)
    assert model.supply_floor(v, i, dp) == pytest.approx(0.70)     # 0.69 V is 2 % down
    dp2 = dp.copy()
    dp2[v <= 0.75] = 0.01                                          # core stops at 0.75 V
    assert model.supply_floor(v, i, dp2) == pytest.approx(0.76)
    assert model.supply_floor(v, np.full(v.size, 466e-9), dp) == pytest.approx(0.60)


def test_supply_floor_garbled():
    v = np.array([1.0, 0.9, 0.8])
    i = np.array([4e-7, 4e-7, 3e-7])
    with pytest.raises(gm.SpecError):
        model.supply_floor(v, i, np.array([0.01, 0.08, 0.08]))     # not running at the top
    with pytest.raises(gm.BadDataError):
        model.supply_floor(v[::-1], i, np.full(3, 0.08))           # supply rising
    with pytest.raises(gm.BadDataError):
        model.supply_floor(v, i[:2], np.full(3, 0.08))
    with pytest.raises(gm.BadDataError):
        model.supply_floor(v, np.array([4e-7, np.nan, 3e-7]), np.full(3, 0.08))


# comparison

def test_worst_point_both_orders():
    t = [-40, -35, -30, -25]
    circuit = [0.4000, 0.4010, 0.4020, 0.4030]
    model_v = [0.4001, 0.4022, 0.4015, 0.4030]      # +0.1, +1.2, -0.5, 0 mV
    err, temp, vm, vc = model.worst_point(t, model_v, circuit)
    assert (err, temp, vm, vc) == pytest.approx((1.2, -35, 402.2, 401.0))
    # the same points the other way round (the circuit above the model): same point
    err, temp, vm, vc = model.worst_point(t, circuit, model_v)
    assert (err, temp, vm, vc) == pytest.approx((1.2, -35, 401.0, 402.2))
    # the points in reverse order
    assert model.worst_point(t[::-1], model_v[::-1], circuit[::-1])[:2] == pytest.approx((1.2, -35))
    # the largest below: -2.0 mV beats +1.2 mV
    model_v[3] = 0.4010
    assert model.worst_point(t, model_v, circuit)[:2] == pytest.approx((2.0, -25))
    assert model.worst_point(t, circuit, model_v)[:2] == pytest.approx((2.0, -25))


def test_worst_point_garbled():
    with pytest.raises(gm.BadDataError):
        model.worst_point([0, 5], [0.4, 0.4], [0.4])
    with pytest.raises(gm.BadDataError):
        model.worst_point([0, 5], [0.4, np.nan], [0.4, 0.4])
    with pytest.raises(gm.BadDataError):
        model.worst_point([], [], [])


def model_lines(vrefs, temps=model.TEMPS, valid="1"):
    return "\n".join(f"point {t} {v:.12e} {valid}" for t, v in zip(temps, vrefs)) + "\n"


def test_read_model_points():
    v = 0.4 + 1e-4 * np.arange(len(model.TEMPS))
    text = "VCD info: none\n" + model_lines(v) + "model_tb.sv:27: $finish called at 34 (1s)\n"
    assert model.read_model_points(text, model.TEMPS) == pytest.approx(v, rel=1e-12)


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("point 125 ", "pont 125 "),              # a point lost
    lambda s: s + "point 130 4.0e-01 1\n",                       # a point too many
    lambda s: s.replace("point -35 ", "point -30 "),             # out of order
    lambda s: s.replace("4.0000", "4.0x00", 1),                  # garbled number
    lambda s: s.replace(" 1\n", " 1 extra\n", 1),                # extra word
    lambda s: s.replace(" 1\n", " x\n", 1),                      # garbled valid
    lambda s: s.replace("point -40 4.000000000000e-01", "point -40 nan"),
    lambda s: "",
])
def test_read_model_points_garbled(edit):
    text = edit(model_lines([0.4] * len(model.TEMPS)))
    with pytest.raises(gm.BadDataError):
        model.read_model_points(text, model.TEMPS)


def test_read_model_points_not_valid():
    with pytest.raises(gm.SpecError):
        model.read_model_points(model_lines([0.0] * len(model.TEMPS), valid="0"), model.TEMPS)


# files

def test_write_params(tmp_path):
    path = tmp_path / "p.params"
    model.write_params(path, TT, "a note\non two lines")
    assert defaults.read_params(path) == pytest.approx(TT, rel=1e-11)
    names = [x.split()[0] for x in path.read_text().splitlines() if not x.startswith("#")]
    assert names == model.PARAM_NAMES
    with pytest.raises(gm.BadDataError):
        model.write_params(path, {k: v for k, v in TT.items() if k != "k_rt"}, "")
    with pytest.raises(gm.BadDataError):
        model.write_params(path, dict(TT, r3_27=1.0), "")
    with pytest.raises(gm.BadDataError):
        model.write_params(path, dict(TT, k_rt=float("nan")), "")


def test_block_sweep():
    a, b = model.block_sweep(CASES / "nested_ok.txt", 2, (0.42, 0.47, 0.52), "t")
    assert a.shape == (5, 3)
    assert a[2, 1] == pytest.approx(3.01e-7)         # third temperature, 0.47 V
    assert b[4, 2] == pytest.approx(0.502)
    for name in ("nested_bad_inner.txt", "nested_short.txt", "no_such_file.txt"):
        with pytest.raises(gm.BadDataError):
            model.block_sweep(CASES / name, 2, (0.42, 0.47, 0.52), "t")
    with pytest.raises(gm.BadDataError):
        model.block_sweep(CASES / "nested_ok.txt", 2, (0.42, 0.47), "t")


def test_r1_line():
    c = SimpleNamespace(netlist=CASES / "cells_ok.spice")
    assert model.r1_line(c, "a", "b") == "XR1 a b 0 rppd w=0.5u l=788.5u m=1 b=0"
    c = SimpleNamespace(netlist=CASES / "cells_ptat_twice.spice")
    assert model.r1_line(c, "a", "b") == "XR1 a b 0 rppd w=0.5u l=788.5u m=1 b=0"
    for name in ("cells_no_r1.spice", "cells_r1_rhigh.spice", "cells_ptat_differ.spice",
                 "no_such.spice"):
        with pytest.raises(gm.BadDataError):
            model.r1_line(SimpleNamespace(netlist=CASES / name), "a", "b")


def test_inner_net():
    assert model.inner_net(CASES / "vcore_flat.spice", "ctat", "rt") == "xvcore.xctat_rt"
    assert model.inner_net(CASES / "vcore_flat.spice", "ctat", "r") == "xvcore.xctat_r"
    assert model.inner_net(CASES / "vcore_none.spice", "ctat", "rt") == "xvcore.xctat.rt"
    with pytest.raises(gm.BadDataError):
        model.inner_net(CASES / "no_such.spice", "ctat", "rt")


# the model in Icarus

def icarus():
    tools = shutil.which("iverilog"), shutil.which("vvp")
    assert all(tools), "iverilog and vvp are needed (Icarus Verilog)"
    return tools


@pytest.fixture(scope="module")
def sweep_vvp(tmp_path_factory):
    iverilog, _ = icarus()
    out = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(out)] + [str(ROOT / f) for f in model.MODEL_SV],
                   check=True)
    return out


def sweep(vvp_file, *args):
    _, vvp = icarus()
    run = subprocess.run([vvp, "-n", str(vvp_file)] + list(args), stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return run.returncode, run.stdout.decode()


def test_model_hand_computed(sweep_vvp):
    # hand.params, code 14, 1.1 V, 25 C (T = 298.15 K):
    #   V_T   = 8.617333e-5 * 298.15                      = 25.69258 mV
    #   I_P   = 1.2 * V_T * ln 8 / 400 k                  = 160.2786 nA
    #   I_C   = (0.35 + 0.75 * r + I_P * 80 k) / 2 M, r = 1.3 * V_T * ln(8 I_P / I_C):
    #           r = 61.33063 mV, I_C = 204.4101 nA         (five rounds of substitution)
    #   i_sum = I_P + 1.5 * I_C                            = 466.8938 nA
    #   RB + 14 RS = 750 k + 14 * 250 k / 31               = 862.9032 kOhm
    #   vref  = (i_sum + 1 nA) * 862.9032 k * (1 + 0.01 * (1.1 - 1.0)) = 404.1509 mV
    rc, out = sweep(sweep_vvp, f"+gotref_params={CASES / 'hand.params'}", "+code=14", "+vdd=1.1")
    assert rc == 0, out
    v = model.read_model_points(out, model.TEMPS)
    assert v[model.TEMPS.index(25)] == pytest.approx(0.4041509, abs=2e-7)
    # every factor is flat and every resistor's TC zero: only V_T moves I_P, I_C
    assert v[model.TEMPS.index(25)] == pytest.approx(vref_eq(HAND, 14, 1.1, 25.0), rel=1e-9)


def test_model_matches_equations(sweep_vvp):
    for code, vdd in ((16, 1.0), (3, 0.9), (29, 1.32)):
        rc, out = sweep(sweep_vvp, f"+gotref_params={CASES / 'tt.params'}", f"+code={code}",
                        f"+vdd={vdd}")
        assert rc == 0, out
        v = model.read_model_points(out, model.TEMPS)
        want = [vref_eq(TT, code, vdd, t) for t in model.TEMPS]
        assert v == pytest.approx(want, rel=1e-9), (code, vdd)


def test_run_model_builtin(tmp_path):
    # no file: the model's built-in values, those of its marked block (model/defaults.py)
    icarus()
    path = tmp_path / "block.params"
    model.write_params(path, defaults.written((ROOT / "model" / "gotref_model.sv").read_text()), "")
    c = SimpleNamespace(dir=tmp_path, vdd=1.0)
    builtin = model.run_model(c, None)
    assert builtin == pytest.approx(model.run_model(c, path), rel=1e-12)
    assert builtin != pytest.approx(model.run_model(c, CASES / "hand.params"), rel=1e-3)


@pytest.mark.parametrize("name", ["bad_missing.params", "bad_unknown.params", "bad_twice.params",
                                  "bad_unit.params", "bad_number.params", "bad_nan.params",
                                  "bad_no_value.params", "no_such_file.params"])
def test_model_param_file_fails(sweep_vvp, name):
    rc, out = sweep(sweep_vvp, f"+gotref_params={CASES / name}", "+code=16", "+vdd=1.0")
    assert rc != 0 and "FATAL" in out, out
    assert "point" not in out


def test_model_valid(tmp_path):
    iverilog, vvp = icarus()
    srcs = [ROOT / "model" / "gotref_model.sv", ROOT / "rtl" / "gotref_trim.sv", CASES / "core_tb.sv"]
    subprocess.run([iverilog, "-g2012", "-s", "core_tb", "-o", str(tmp_path / "core.vvp")] +
                   [str(s) for s in srcs], check=True)
    run = subprocess.run([vvp, "-n", str(tmp_path / "core.vvp"), f"+gotref_params={CASES / 'hand.params'}"],
                         stdout=subprocess.PIPE, check=True)
    cases = {}
    for line in run.stdout.decode().splitlines():
        tok = line.split()
        if tok and tok[0] == "case":
            cases[int(tok[1])] = (float(tok[2]), tok[3])
    assert sorted(cases) == list(range(8))
    for n in (1, 2, 3, 4):                                  # no vref the chip may use
        assert cases[n] == (0.0, "0"), n
    for n, code in ((0, 14), (5, 14), (6, 0), (7, 31)):
        vdd = 0.8 if n == 5 else 1.0
        assert cases[n][1] == "1", n
        assert cases[n][0] == pytest.approx(vref_eq(HAND, code, vdd, 25.0), rel=1e-9), n


def test_run_model_needs_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    c = SimpleNamespace(dir=tmp_path, vdd=1.0)
    with pytest.raises(gm.SimError):
        model.run_model(c, CASES / "tt.params")


def test_run_model_known_answer(tmp_path):
    icarus()
    c = SimpleNamespace(dir=tmp_path, vdd=1.1)
    v = model.run_model(c, CASES / "hand.params", code=14)
    assert v[model.TEMPS.index(25)] == pytest.approx(0.4041509, abs=2e-7)
    with pytest.raises(gm.SimError):
        model.run_model(c, CASES / "bad_twice.params", code=14)
