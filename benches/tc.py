"""tc: temperature coefficient of Gotref (architecture §4; rows tc, tc_stretch).

At the corner's process and supply: trim at 27 C (one operating point reads all 32
taps, the best code is the tap nearest 400 mV), then Vref at that code from -40 to
125 C in 5 C steps (one operating point each, whole circuit with the trim logic),
box method. Each operating point must show the core running (dp above 30 mV, Vref
between 0.3 and 0.5 V), else the run fails.
Prints tc_ppm, code, vref_min_mv, vref_max_mv, t_min_c, t_max_c; writes the curve to
tc_curve.csv in the run folder.
"""

import sys

import numpy as np

import gotref_bench as gb
import gotref_meas as gm

TEMPS = list(range(-40, 126, 5))
T_TRIM = 27


def sweep(c, code, temps):
    probes = ["v(vref)", gb.DP] + (gb.tap_probes() if code is None else [])
    lines = []
    for t in temps:
        lines.append(f"set temp = {t}\nop\necho temp_c = {t}\n" + "".join(f"print {p}\n" for p in probes))
    body = f"""Vdd vdd 0 {c.vdd}
{gb.trim_ties(gb.CODE_NOMINAL if code is None else code)}
{gb.dut()}
CL vref 0 2p
.control
set num_threads=1
{''.join(lines)}.endc
"""
    name = "tc_trim" if code is None else "tc_sweep"
    log = gb.simulate(name, gb.deck(f"tc: {name}", body, c), c)
    # one block of prints per temperature, in order
    blocks = log.split("temp_c = ")[1:]
    if len(blocks) != len(temps):
        raise gm.BadDataError(f"{name}: {len(blocks)} operating points printed, {len(temps)} run")
    out = []
    for t, blk in zip(temps, blocks):
        if not blk.startswith(str(t)):
            raise gm.BadDataError(f"{name}: operating points out of order at {t} C")
        vals = gm.require(gm.read_prints(blk), probes)
        if vals[gb.DP] < 0.03 or not 0.3 < vals["v(vref)"] < 0.5:
            raise gm.SpecError(f"{name}: core not running at {t} C (dp {vals[gb.DP]:.4f} V, "
                               f"vref {vals['v(vref)']:.4f} V)")
        out.append(vals)
    return out


def main():
    c = gb.Corner()
    (trim,) = sweep(c, None, [T_TRIM])
    code = gm.best_code([trim[p] for p in gb.tap_probes()])
    pts = sweep(c, code, TEMPS)
    temps = gm.check_sweep(TEMPS)
    v = np.array([p["v(vref)"] for p in pts])
    tc = gm.box_tc_ppm(temps, v)
    with open(c.dir / "tc_curve.csv", "w") as f:
        f.write(f"# tc bench, corner {c.name}, vdd {c.vdd} V, code {code} (trimmed at {T_TRIM} C)\n")
        f.write("temp_c,vref_v\n")
        for t, x in zip(temps, v):
            f.write(f"{t:g},{x:.7f}\n")
    print(f"code = {code}")
    print(f"vref_min_mv = {v.min() * 1e3:.3f}")
    print(f"vref_max_mv = {v.max() * 1e3:.3f}")
    print(f"t_min_c = {temps[v.argmin()]:g}")
    print(f"t_max_c = {temps[v.argmax()]:g}")
    print(f"tc_ppm = {tc:.2f}")


if __name__ == "__main__":
    try:
        main()
    except gm.MeasureError as e:
        sys.exit(f"tc: {e}")
