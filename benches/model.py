"""The real-number model against the whole circuit. The model's parameters come from block
simulations at the corner, never from the whole circuit's curve: the core with its copies
into fixed voltages (weights, output conductance, line) and supply sweeps, and the output
string alone with R1 beside it, each at five temperatures. The model then runs in Icarus
at mid code (16) and the corner's supply over -40 to 125 C in 5 C steps, and the whole
circuit in a dc temperature sweep over the same points (Gotref specification, §7).
"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import gotref_bench as gb
import gotref_meas as gm

ROOT = Path(__file__).resolve().parents[1]
MODEL_SV = ["rtl/gotref_trim.sv", "model/gotref_model.sv", "benches/model_tb.sv"]
PARAMS_FILE = "gotref_model.params"

CODE_MID = 16
TEMPS = list(range(-40, 126, 5))                # the comparison's sweep, C
BLOCK_TEMPS = (-40.0, 1.25, 42.5, 83.75, 125.0)  # C, the block simulations' points: five,
                                                 # evenly spaced (one dc sweep each)
T_REF = 27.0                                     # C, where dT = 0
T0_K = T_REF + 273.15
T_LEAK_K = 125.0 + 273.15                        # K, where the leak shape is 1
E_G = 1.12                                       # eV, silicon (junction leakage)
K_OVER_Q = 1.380649e-23 / 1.602176634e-19        # V/K
LN8 = math.log(8.0)

V_FIX = 0.47        # V, the copies' outputs: the string's top at the nominal code
V_STEP = 0.05       # V, either side of V_FIX for the copies' output conductance
LINE_VDD = (0.9, 1.32)   # V, the specification's supply range (§6), for the line slope
I_TEST = (400e-9, 500e-9)  # A, the string's test currents (its sum is about 470 nA)
VMIN_STOP = 0.6     # V, the supply sweeps end here (vdd_min is at most this)
VMIN_STEP = 0.01    # V
VMIN_BAND = 0.01    # the core runs while its summed copies are within 1 % of their value at vdd
VMIN_TEMPS = (-40.0, 125.0)
DP_MIN = 0.03       # V, the core runs (as the other benches check)
RES_FIT_TOL = 1e-4  # each resistor lies on its quadratic TC to 100 ppm
TAP_TOL = 1e-3      # tap 16 of the string sits at RB + 16 RS to 0.1 %
DIGITS = 12

# The model's parameters, in the order written: (name, unit, what). Each resistor is
# R(T) = R_27 (1 + tc1 dT + tc2 dT^2); a factor f(T) = f_0 + f_1 dT + f_2 dT^2 + f_lk L(T);
# a small term s(T) = s_0 + s_1 dT + s_lk L(T) (model/gotref_model.sv, its header).
PARAMS = [
    ("vdd_par", "V", "supply of the block simulations"),
    ("vdd_min", "V", "lowest supply at which the core runs"),
    ("rs_27", "Ohm", "the string, top to vss, at 27 C"),
    ("rs_tc1", "1/C", "its first-order TC"),
    ("rs_tc2", "1/C^2", "its second-order TC"),
    ("rb_27", "Ohm", "the string's foot RB (tap 0 to vss), at 27 C"),
    ("rb_tc1", "1/C", "its first-order TC"),
    ("rb_tc2", "1/C^2", "its second-order TC"),
    ("r1_27", "Ohm", "R1 alone, at 27 C"),
    ("r1_tc1", "1/C", "its first-order TC"),
    ("r1_tc2", "1/C^2", "its second-order TC"),
    ("r2_27", "Ohm", "R2 in the core (V(x)/I_C), at 27 C"),
    ("r2_tc1", "1/C", "its first-order TC"),
    ("r2_tc2", "1/C^2", "its second-order TC"),
    ("rpar_27", "Ohm", "RDA || RDB in the core, at 27 C (with R2's TC)"),
    ("k_rt", "", "RDB/(RDA + RDB) in the core"),
    ("mp_0", "", "m_P, the PTAT pair's slope factor: at 27 C"),
    ("mp_1", "1/C", "m_P: dT term"),
    ("mp_2", "1/C^2", "m_P: dT^2 term"),
    ("mp_lk", "", "m_P: leak term"),
    ("nk_0", "", "n_K, the curvature pair's slope factor: at 27 C"),
    ("nk_1", "1/C", "n_K: dT term"),
    ("nk_2", "1/C^2", "n_K: dT^2 term"),
    ("nk_lk", "", "n_K: leak term"),
    ("wp_0", "", "w_P, isp over I_P at v_fix: at 27 C"),
    ("wp_1", "1/C", "w_P: dT term"),
    ("wp_2", "1/C^2", "w_P: dT^2 term"),
    ("wp_lk", "", "w_P: leak term"),
    ("wc_0", "", "w_C, isc over I_C at v_fix: at 27 C"),
    ("wc_1", "1/C", "w_C: dT term"),
    ("wc_2", "1/C^2", "w_C: dT^2 term"),
    ("wc_lk", "", "w_C: leak term"),
    ("vgs_0", "V", "V_GS(MN_C) at 27 C, less its leak term"),
    ("vgs_1", "V/K", "V_GS: slope at 27 C"),
    ("vgs_c", "V/K", "V_GS: T ln(T/T0) term"),
    ("vgs_lk", "V", "V_GS: leak term"),
    ("v_fix", "V", "the copies' outputs in the block simulation"),
    ("lamp_0", "1/V", "lam_p, isp's output conductance over its current: at 27 C"),
    ("lamp_1", "1/(V C)", "lam_p: dT term"),
    ("lamp_lk", "1/V", "lam_p: leak term"),
    ("lamc_0", "1/V", "lam_c, isc's output conductance over its current: at 27 C"),
    ("lamc_1", "1/(V C)", "lam_c: dT term"),
    ("lamc_lk", "1/V", "lam_c: leak term"),
    ("ilk_0", "A", "i_lk, what leaks into the selected tap: at 27 C"),
    ("ilk_1", "A/C", "i_lk: dT term"),
    ("ilk_lk", "A", "i_lk: leak term"),
    ("line_0", "1/V", "k_line, the summed copies' supply slope over their value: at 27 C"),
    ("line_1", "1/(V C)", "k_line: dT term"),
    ("line_lk", "1/V", "k_line: leak term"),
]
PARAM_NAMES = [p[0] for p in PARAMS]


# equations

def leak_shape(temp_c):
    """Junction (diffusion) leakage relative to 125 C: (T/T_L)^3 exp(E_G/(k/q) (1/T_L - 1/T))."""
    t = np.asarray(temp_c, dtype=float) + 273.15
    return (t / T_LEAK_K) ** 3 * np.exp(E_G / K_OVER_Q * (1.0 / T_LEAK_K - 1.0 / t))


def thermal_voltage(temp_c):
    return K_OVER_Q * (np.asarray(temp_c, dtype=float) + 273.15)


def basis_factor(temp_c):
    """f_0 + f_1 dT + f_2 dT^2 + f_lk L(T): slope factors and copy weights."""
    dt = np.asarray(temp_c, dtype=float) - T_REF
    return np.column_stack([np.ones_like(dt), dt, dt * dt, leak_shape(temp_c)])


def basis_vgs(temp_c):
    """vgs_0 + vgs_1 dT + vgs_c (T ln(T/T0) - dT) + vgs_lk L(T), T in K."""
    t = np.asarray(temp_c, dtype=float) + 273.15
    dt = t - T0_K
    return np.column_stack([np.ones_like(t), dt, t * np.log(t / T0_K) - dt, leak_shape(temp_c)])


def basis_small(temp_c):
    """s_0 + s_1 dT + s_lk L(T): output conductances, leak into the tap, line slope."""
    dt = np.asarray(temp_c, dtype=float) - T_REF
    return np.column_stack([np.ones_like(dt), dt, leak_shape(temp_c)])


def rho(temp_c, tc1, tc2):
    dt = np.asarray(temp_c, dtype=float) - T_REF
    return 1.0 + tc1 * dt + tc2 * dt * dt


def fit_basis(temps, values, basis, what):
    """Least-squares coefficients of values over basis(temps); needs more points than terms."""
    t = gm._finite_array(temps, f"{what}: temperatures")
    y = gm._finite_array(values, f"{what}: values")
    if t.size != y.size:
        raise gm.BadDataError(f"{what}: {t.size} temperatures but {y.size} values")
    a = basis(t)
    if t.size < a.shape[1] or len(set(t.tolist())) < a.shape[1]:
        raise gm.BadDataError(f"{what}: {len(set(t.tolist()))} temperatures for {a.shape[1]} terms")
    scale = np.max(np.abs(a), axis=0)
    if np.any(scale == 0):
        raise gm.BadDataError(f"{what}: a term of the basis is zero at every point")
    coef, *_ = np.linalg.lstsq(a / scale, y, rcond=None)
    return coef / scale


def fit_rppd(temps, r, what):
    """(R at 27 C, tc1, tc2) of R(T) = R_27 (1 + tc1 dT + tc2 dT^2), least squares; raises
    if a point lies off that curve by more than RES_FIT_TOL of its value."""
    t = gm._finite_array(temps, f"{what}: temperatures")
    r = gm._finite_array(r, f"{what}: resistance")
    if np.any(r <= 0):
        raise gm.BadDataError(f"{what}: resistance not positive")
    c = fit_basis(t, r, lambda x: np.column_stack([np.ones_like(x), x - T_REF, (x - T_REF) ** 2]), what)
    r27, tc1, tc2 = float(c[0]), float(c[1] / c[0]), float(c[2] / c[0])
    off = np.max(np.abs(r27 * rho(t, tc1, tc2) / r - 1))
    if off > RES_FIT_TOL:
        raise gm.BadDataError(f"{what}: off a quadratic TC by {off * 1e6:.0f} ppm")
    return r27, tc1, tc2


def slope(y_a, y_b, x_a, x_b, what):
    if x_b == x_a:
        raise gm.BadDataError(f"{what}: equal abscissae")
    return (np.asarray(y_b, dtype=float) - np.asarray(y_a, dtype=float)) / (x_b - x_a)


def fit_divider(vr, ip_rho, vrt):
    """(k_rt, rpar_27) of V(rt) = k_rt*r + I_P*rho(T)*rpar_27, least squares over the points."""
    vr = gm._finite_array(vr, "divider: r")
    ip_rho = gm._finite_array(ip_rho, "divider: I_P rho")
    vrt = gm._finite_array(vrt, "divider: V(rt)")
    if not vr.size == ip_rho.size == vrt.size or vr.size < 3:
        raise gm.BadDataError("divider: needs three or more points of r, I_P and V(rt)")
    a = np.column_stack([vr, ip_rho])
    scale = np.max(np.abs(a), axis=0)
    if np.any(scale == 0):
        raise gm.BadDataError("divider: r or I_P is zero at every point")
    (k_rt, rpar), *_ = np.linalg.lstsq(a / scale, vrt, rcond=None)
    k_rt, rpar = k_rt / scale[0], rpar / scale[1]
    if not (0 < k_rt < 1 and rpar > 0):
        raise gm.BadDataError(f"divider: k_rt = {k_rt:.4g}, RDA||RDB = {rpar:.4g} Ohm: not a divider")
    return float(k_rt), float(rpar)


def extract(temps, core, string, vdd, vdd_min):
    """The model's parameters (an ordered dict, PARAM_NAMES) from the block simulations.

    temps: the block temperatures (C). core[case][q] and string[current][q] are arrays over
    temps: core cases "fix", "lo", "hi" (outputs at V_FIX, V_FIX -/+ V_STEP) and "s_lo",
    "s_hi" (supplies LINE_VDD), quantities ip (I_P into MN_C), ic (I_C into R2), isp, isc,
    vx (top of R2), vrt (MN_C's source), vr (the curvature pair's source node); string
    currents "a", "b" (I_TEST), quantities top, t0 (tap 0), vref (tap 16 through its
    switch), r1 (the voltage across R1, in series with the string)."""
    t = gm._finite_array(temps, "block temperatures")
    gm._increasing(t, "block temperatures")

    def get(table, key, q, what):
        try:
            return gm._finite_array(table[key][q], f"{what} {key} {q}")
        except KeyError:
            raise gm.BadDataError(f"{what}: {key} {q} missing") from None

    def core_q(case, q):
        v = get(core, case, q, "core")
        if v.size != t.size:
            raise gm.BadDataError(f"core {case} {q}: {v.size} values for {t.size} temperatures")
        return v

    def string_q(cur, q):
        v = get(string, cur, q, "string")
        if v.size != t.size:
            raise gm.BadDataError(f"string {cur} {q}: {v.size} values for {t.size} temperatures")
        return v

    p = {"vdd_par": gm._finite(vdd, "vdd"), "vdd_min": gm._finite(vdd_min, "vdd_min")}

    # the string alone: two test currents
    ia, ib = I_TEST
    rs = slope(string_q("a", "top"), string_q("b", "top"), ia, ib, "string top")
    rb = slope(string_q("a", "t0"), string_q("b", "t0"), ia, ib, "string tap 0")
    r16 = slope(string_q("a", "vref"), string_q("b", "vref"), ia, ib, "string tap 16")
    if np.any(rb <= 0) or np.any(rs <= rb):
        raise gm.BadDataError("string: the foot RB is not positive and below the whole string")
    for name, r in (("rs", rs), ("rb", rb)):
        p.update(zip((f"{name}_27", f"{name}_tc1", f"{name}_tc2"), fit_rppd(t, r, name)))
    r16_eq = rb + CODE_MID * (rs - rb) / (gm.N_TRIM_CODES - 1)
    if np.max(np.abs(r16 / r16_eq - 1)) > TAP_TOL:
        raise gm.BadDataError("string: tap 16 is not at RB + 16 RS")
    ilk = string_q("b", "vref") / r16 - ib
    r1 = slope(string_q("a", "r1"), string_q("b", "r1"), ia, ib, "R1")
    p.update(zip(("r1_27", "r1_tc1", "r1_tc2"), fit_rppd(t, r1, "R1")))

    # the core: outputs at V_FIX
    ip, ic = core_q("fix", "ip"), core_q("fix", "ic")
    if np.any(ip <= 0) or np.any(ic <= 0):
        raise gm.BadDataError("core: I_P or I_C not positive")
    vx, vrt, vr = core_q("fix", "vx"), core_q("fix", "vrt"), core_q("fix", "vr")
    p.update(zip(("r2_27", "r2_tc1", "r2_tc2"), fit_rppd(t, vx / ic, "R2")))
    rho_r2 = rho(t, p["r2_tc1"], p["r2_tc2"])
    p["k_rt"], p["rpar_27"] = fit_divider(vr, ip * rho_r2, vrt)
    vt = thermal_voltage(t)
    r1_t = p["r1_27"] * rho(t, p["r1_tc1"], p["r1_tc2"])
    m_p = ip * r1_t / (vt * LN8)
    n_k = vr / (vt * np.log(8.0 * ip / ic))
    isp, isc = core_q("fix", "isp"), core_q("fix", "isc")
    for name, y in (("mp", m_p), ("nk", n_k), ("wp", isp / ip), ("wc", isc / ic)):
        p.update(zip((f"{name}_0", f"{name}_1", f"{name}_2", f"{name}_lk"),
                     fit_basis(t, y, basis_factor, name)))
    p.update(zip(("vgs_0", "vgs_1", "vgs_c", "vgs_lk"), fit_basis(t, vx - vrt, basis_vgs, "vgs")))
    p["v_fix"] = V_FIX

    # the copies' output conductance, the line slope
    v_lo, v_hi = V_FIX - V_STEP, V_FIX + V_STEP
    lam_p = slope(core_q("lo", "isp"), core_q("hi", "isp"), v_lo, v_hi, "isp") / isp
    lam_c = slope(core_q("lo", "isc"), core_q("hi", "isc"), v_lo, v_hi, "isc") / isc
    i_fix = isp + isc
    line = slope(core_q("s_lo", "isp") + core_q("s_lo", "isc"),
                 core_q("s_hi", "isp") + core_q("s_hi", "isc"), *LINE_VDD, "line") / i_fix
    for name, y in (("lamp", lam_p), ("lamc", lam_c), ("ilk", ilk), ("line", line)):
        p.update(zip((f"{name}_0", f"{name}_1", f"{name}_lk"), fit_basis(t, y, basis_small, name)))

    out = {}
    for name in PARAM_NAMES:
        if name not in p:
            raise gm.BadDataError(f"parameter {name} not extracted")
        out[name] = gm._finite(p[name], name)
    return out


def supply_floor(vdd, isum, dp, band=VMIN_BAND):
    """The lowest supply of a sweep down from the corner's supply (vdd[0]) above which the
    core runs: every point from the top down to it has dp above DP_MIN and the summed
    copies within band of their value at the top; the sweep's last supply if it never
    leaves the band. Raises if the top point fails."""
    v = gm._finite_array(vdd, "supply sweep")
    i = gm._finite_array(isum, "supply sweep: summed copies")
    d = gm._finite_array(dp, "supply sweep: dp")
    if not v.size == i.size == d.size or v.size < 2:
        raise gm.BadDataError("supply sweep: needs two or more points of equal length")
    if not np.all(np.diff(v) < 0):
        raise gm.BadDataError("supply sweep: the supply must fall from point to point")
    if d[0] < DP_MIN or i[0] <= 0:
        raise gm.SpecError(f"supply sweep: core not running at {v[0]:.3f} V (dp {d[0]:.4f} V)")
    ok = (d >= DP_MIN) & (np.abs(i / i[0] - 1) <= band)
    if ok.all():
        return float(v[-1])         # still running at the sweep's end: the floor is set there
    first_bad = int(np.argmin(ok))
    if first_bad == 0:
        raise gm.SpecError(f"supply sweep: out of band at its top ({v[0]:.3f} V)")
    return float(v[first_bad - 1])


def write_params(path, params, note):
    """The parameter file: comment lines, then one 'name value' a line in PARAM_NAMES order."""
    missing = [n for n in PARAM_NAMES if n not in params]
    extra = [n for n in params if n not in PARAM_NAMES]
    if missing or extra:
        raise gm.BadDataError(f"parameters: missing {missing}, unknown {extra}")
    units = {n: (u, w) for n, u, w in PARAMS}
    lines = [f"# {x}" for x in note.splitlines()]
    for n in PARAM_NAMES:
        v = gm._finite(params[n], n)
        u, w = units[n]
        lines.append(f"# {w}" + (f", {u}" if u else ""))
        lines.append(f"{n} {v:.{DIGITS}g}")
    Path(path).write_text("\n".join(lines) + "\n")


# comparison

def worst_point(temps, model_v, circuit_v):
    """(err_mv, temp, model_mv, circuit_mv) at the largest |model - circuit|; the first
    such point on a tie."""
    t = gm._finite_array(temps, "temperatures")
    m = gm._finite_array(model_v, "model vref")
    c = gm._finite_array(circuit_v, "circuit vref")
    if not t.size == m.size == c.size:
        raise gm.BadDataError(f"{t.size} temperatures, {m.size} model and {c.size} circuit values")
    err = np.abs(m - c)
    i = int(np.argmax(err))
    return float(err[i] * 1e3), float(t[i]), float(m[i] * 1e3), float(c[i] * 1e3)


def read_model_points(text, temps):
    """vref (V) at each temperature from the model bench's 'point TEMP VREF VALID' lines.

    Every line that starts with 'point' must hold a temperature, a number and a 0/1 valid;
    the points must be exactly temps, in order, each valid."""
    if not isinstance(text, str):
        raise gm.BadDataError(f"model output: expected text, got {type(text).__name__}")
    want = [float(x) for x in temps]
    got_t, got_v = [], []
    for lineno, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        if not tok or tok[0] != "point":
            continue
        if len(tok) != 4 or not all(gm._NUM_RE.match(x) for x in tok[1:3]) or tok[3] not in ("0", "1"):
            raise gm.BadDataError(f"model output, line {lineno}: not 'point TEMP VREF VALID': {line!r}")
        t, v = float(tok[1]), float(tok[2])
        if not (math.isfinite(t) and math.isfinite(v)):
            raise gm.BadDataError(f"model output, line {lineno}: not finite: {line!r}")
        if tok[3] != "1":
            raise gm.SpecError(f"model output, line {lineno}: not valid at {t:g} C")
        got_t.append(t)
        got_v.append(v)
    if len(got_t) != len(want):
        raise gm.BadDataError(f"model output: {len(got_t)} points, expected {len(want)}")
    for a, b in zip(got_t, want):
        if abs(a - b) > 1e-6:
            raise gm.BadDataError(f"model output: point at {a:g} C where {b:g} C was expected")
    return np.array(got_v)


# simulations

def inner_net(netlist, cell, net):
    """A net inside a leaf cell of gotref_vcore (instance xvcore), as the simulated netlist
    names it: xvcore.x<cell>_<net> where the netlist holds the flat extraction (the net
    appears as x<cell>_<net>), else xvcore.x<cell>.<net> (the schematic's hierarchy)."""
    path = Path(netlist)
    flat = f"x{cell}_{net}"
    if gb.defines_vcore(path) and flat in path.read_text(errors="replace").split():
        return f"xvcore.{flat}"
    return f"xvcore.x{cell}.{net}"


def block_sweep(path, nvec, inner, what):
    """Vectors of a nested dc sweep (inner source, outer temperature over BLOCK_TEMPS) from
    its wrdata file, each as an array [temperature, inner point]; the inner values written
    must be exactly inner, in order, at every temperature."""
    x, *vecs = gm.read_wrdata_vectors(path, nvec)
    n_in, n_out = len(inner), len(BLOCK_TEMPS)
    if x.size != n_in * n_out:
        raise gm.BadDataError(f"{what}: {x.size} points, expected {n_in} x {n_out}")
    grid = x.reshape(n_out, n_in)
    if np.max(np.abs(grid - np.asarray(inner, dtype=float))) > 1e-9 * max(1.0, max(map(abs, inner))):
        raise gm.BadDataError(f"{what}: the inner sweep is not {list(inner)} at every temperature")
    return [v.reshape(n_out, n_in) for v in vecs]


def temp_sweep():
    """The outer dc sweep over BLOCK_TEMPS (evenly spaced)."""
    step = BLOCK_TEMPS[1] - BLOCK_TEMPS[0]
    return f"temp {BLOCK_TEMPS[0]:g} {BLOCK_TEMPS[-1]:g} {step:g}"


def core_block(c):
    """The core block at BLOCK_TEMPS, and its supply sweeps: ({case: {q: array}}, vdd_min).

    Cases: "lo", "fix", "hi" (the copies' outputs at V_FIX -/+ V_STEP, the corner's supply)
    and "s_lo", "s_hi" (outputs at V_FIX, the supplies LINE_VDD)."""
    rt, r = inner_net(c.netlist, "ctat", "rt"), inner_net(c.netlist, "ctat", "r")
    probes = {"ip": "i(vip)", "ic": "i(vx)", "isp": "i(vsp)", "isc": "i(vsc)", "vx": "v(x)",
              "vrt": f"v({rt})", "vr": f"v({r})", "dp": "v(dp)"}
    vec = " ".join(probes.values())
    outs = (V_FIX - V_STEP, V_FIX, V_FIX + V_STEP)
    ctl = [f"dc vo {outs[0]:g} {outs[-1]:g} {V_STEP:g} {temp_sweep()}",
           f"wrdata model_core_out.txt {vec}",
           f"dc vdd {LINE_VDD[0]:g} {LINE_VDD[1]:g} {LINE_VDD[1] - LINE_VDD[0]:g} {temp_sweep()}",
           f"wrdata model_core_line.txt {vec}"]
    ctl += [f"dc vdd {c.vdd:g} {VMIN_STOP:g} {-VMIN_STEP:g} "
            f"temp {VMIN_TEMPS[0]:g} {VMIN_TEMPS[1]:g} {VMIN_TEMPS[1] - VMIN_TEMPS[0]:g}",
            "wrdata model_vmin.txt i(vsp) i(vsc) v(dp)"]
    body = f"""Vdd vdd 0 {c.vdd}
{gb.vcore_instance({"xm": "xm", "ipm": "ipm", "isp": "isp", "isc": "isc"})}
xstartup vdd 0 vg isense dp dn gotref_startup
Vip ipm ip 0
Vx xm x 0
Vsp isp o 0
Vsc isc o 0
Vo o 0 {V_FIX}
.control
set num_threads=1
""" + "\n".join(ctl) + "\n.endc\n"
    gb.simulate("model_core", gb.deck("model: the core block, its copies into fixed voltages",
                                      body, c, levels=[gb.VCORE]), c)
    n = len(probes)
    out = dict(zip(probes, block_sweep(c.dir / "model_core_out.txt", n, outs, "core block")))
    line = dict(zip(probes, block_sweep(c.dir / "model_core_line.txt", n, LINE_VDD,
                                        "core block, supplies")))
    for name, tab in (("outputs", out), ("supplies", line)):
        bad = np.argwhere(tab["dp"] < DP_MIN)
        if bad.size:
            i, j = bad[0]
            raise gm.SpecError(f"core block ({name}): core not running at {BLOCK_TEMPS[i]:g} C, "
                               f"point {j} (dp {tab['dp'][i, j]:.4f} V)")
    core = {case: {q: tab[q][:, j] for q in probes}
            for case, tab, j in (("lo", out, 0), ("fix", out, 1), ("hi", out, 2),
                                 ("s_lo", line, 0), ("s_hi", line, 1))}
    v, isp, isc, dp = gm.read_wrdata_vectors(c.dir / "model_vmin.txt", 3)
    n = v.size // len(VMIN_TEMPS)
    if n < 2 or v.size != n * len(VMIN_TEMPS):
        raise gm.BadDataError(f"supply sweeps: {v.size} points for {len(VMIN_TEMPS)} temperatures")
    floors = []
    for k, t in enumerate(VMIN_TEMPS):
        part = slice(k * n, (k + 1) * n)
        if abs(v[part][0] - c.vdd) > 1e-9:
            raise gm.BadDataError(f"supply sweep at {t:g} C starts at {v[part][0]:g} V, "
                                  f"not {c.vdd:g} V")
        floors.append(supply_floor(v[part], isp[part] + isc[part], dp[part]))
    return core, max(floors)


def r1_line(c, a, b):
    """R1's instance line from gotref_ptat in signoff's netlist, between nodes a and b, its
    substrate at 0."""
    if not Path(c.netlist).is_file():
        raise gm.BadDataError(f"{c.netlist}: no such file")
    text = Path(c.netlist).read_text(errors="replace")
    inside, found = False, []
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == "gotref_ptat"
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0].upper() == "XR1" and tok not in found:
            found.append(tok)
    # (the schematic run's netlist holds gotref_ptat twice: alike, it counts once)
    if len(found) != 1:
        raise gm.BadDataError(f"{c.netlist}: {len(found)} different XR1 lines in gotref_ptat, "
                              "expected 1")
    tok = found[0]
    if len(tok) < 5 or tok[4] != "rppd":
        raise gm.BadDataError(f"{c.netlist}: gotref_ptat's XR1 is not an rppd: {' '.join(tok)}")
    return " ".join(["XR1", a, b, "0"] + tok[4:])


def string_block(c):
    """The string alone (tap 16 on) and R1 alone, in series with it, at BLOCK_TEMPS, at the
    test currents I_TEST: {"a"/"b": {q: array}}."""
    taps = " ".join("vdd" if k == CODE_MID else "0" for k in range(gb.N_TAPS))
    probes = {"top": "v(isum)", "t0": "v(xrdac.t0)", "vref": "v(vref)", "r1": "v(r1top,isum)"}
    body = f"""Vdd vdd 0 {c.vdd}
Itest 0 r1top {I_TEST[0]:g}
{r1_line(c, "r1top", "isum")}
xrdac vdd 0 isum {taps} vref gotref_rdac
CL vref 0 2p
.control
set num_threads=1
dc itest {I_TEST[0]:g} {I_TEST[1]:g} {I_TEST[1] - I_TEST[0]:g} {temp_sweep()}
wrdata model_string.txt {' '.join(probes.values())}
.endc
"""
    gb.simulate("model_string", gb.deck("model: the output string and R1 alone", body, c,
                                        levels=[]), c)
    tab = dict(zip(probes, block_sweep(c.dir / "model_string.txt", len(probes), I_TEST,
                                       "string block")))
    return {cur: {q: tab[q][:, j] for q in probes} for j, cur in enumerate(("a", "b"))}


def whole_circuit(c):
    """vref (V) of the whole circuit at code 16 over TEMPS, dc temperature sweep."""
    return gb.vref_over_temperature(c, CODE_MID, TEMPS, "model_whole",
                                    "model: the whole circuit at code 16")


def run_model(c, params_path, code=CODE_MID, vdd=None):
    """The model in Icarus over TEMPS at code and vdd (the corner's supply); vref (V). With
    params_path None the model runs on its built-in parameters, as a chip's simulation
    that passes no file."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise gm.SimError("iverilog or vvp not found on PATH")
    srcs = [ROOT / f for f in MODEL_SV]
    for f in srcs:
        if not f.is_file():
            raise gm.BadDataError(f"{f}: no such file")
    out = c.dir / "model_tb.vvp"
    comp = subprocess.run([iverilog, "-g2012", "-o", str(out)] + [str(f) for f in srcs],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log = comp.stdout.decode(errors="replace")
    (c.dir / "model_iverilog.log").write_text(log)
    if comp.returncode != 0 or log.strip():
        raise gm.SimError(f"iverilog exit status {comp.returncode} or messages, see model_iverilog.log")
    vdd = c.vdd if vdd is None else vdd
    params = [] if params_path is None else [f"+gotref_params={params_path}"]
    run = subprocess.run([vvp, "-n", str(out)] + params + [f"+code={code}", f"+vdd={vdd:.9g}"],
                         cwd=c.dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         stdin=subprocess.DEVNULL)
    text = run.stdout.decode(errors="replace")
    log_name = "model_vvp.log" if params_path is not None else "model_vvp_builtin.log"
    (c.dir / log_name).write_text(text)
    if run.returncode != 0 or any(x.lstrip().startswith(("FATAL", "ERROR", "WARNING"))
                                  for x in text.splitlines()):
        raise gm.SimError(f"vvp exit status {run.returncode}, see {log_name}")
    return read_model_points(text, TEMPS)


def main():
    c = gb.Corner()
    core, vdd_min = core_block(c)
    string = string_block(c)
    params = extract(BLOCK_TEMPS, core, string, c.vdd, vdd_min)
    note = (f"Gotref model parameters, corner {c.name}, vdd {c.vdd:g} V, written by the model "
            f"bench from block simulations at {', '.join(f'{t:g}' for t in BLOCK_TEMPS)} C")
    params_path = c.dir / PARAMS_FILE
    write_params(params_path, params, note)
    model_v = run_model(c, params_path)
    builtin_v = run_model(c, None)
    circuit_v = whole_circuit(c)
    err, t, vm, vc = worst_point(TEMPS, model_v, circuit_v)
    err_b, t_b, vm_b, _ = worst_point(TEMPS, builtin_v, circuit_v)
    drift, *_ = worst_point(TEMPS, builtin_v, model_v)
    with open(c.dir / "model_curve.csv", "w") as f:
        f.write(f"# model bench, corner {c.name}, vdd {c.vdd:g} V, code {CODE_MID}\n")
        f.write("temp_c,vref_model_v,vref_circuit_v,vref_builtin_v\n")
        for x, a, b, d in zip(TEMPS, model_v, circuit_v, builtin_v):
            f.write(f"{x:g},{a:.7f},{b:.7f},{d:.7f}\n")
    print(f"vref_model_mv = {vm:.4f}")
    print(f"vref_circuit_mv = {vc:.4f}")
    print(f"worst_temp_c = {t:g}")
    print(f"vdd_min_v = {vdd_min:.3f}")
    print(f"err_mv = {err:.4f}")
    # the model as shipped: its built-in values (the typical corner's) with no file
    print(f"builtin_vref_mv = {vm_b:.4f}")
    print(f"builtin_worst_temp_c = {t_b:g}")
    print(f"builtin_err_mv = {err_b:.4f}")
    print(f"builtin_drift_mv = {drift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except gm.MeasureError as e:
        sys.exit(f"model: {e}")
