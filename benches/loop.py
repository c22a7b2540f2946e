"""loop: stability of Gotref's feedback loops (architecture §4; row phase_margin;
second review, case 5).

Each loop is broken by a probe (a 0 V source in series at the break, a 0 A current
source into its driver side), which keeps the operating point; a voltage and a
current injection give the loop gain (gotref_meas.tian_loop_gain) and its margin. Loops:
  amp  the amplifier's loop: amp output -> vg -> PTAT pair -> dp, dn -> amp
  r2   the R2 V->I loop of ctat: mirror copy on vgc -> x (R2, MN_C) -> d -> MH1 -> vgc
  r3   the R3 V->I loop of ctat: mirror copy on vgn -> r (R3, MN_C2) -> vgn
The break sits on the net between two leaf cells, so the bench wires the core's
cells itself, as spice/gotref_core.spice does, with the probe on that one net;
rdac and trim are attached at code 13 with 2 pF on vref.
Prints pm_deg (the smallest margin of the three), and pm_LOOP_deg, ugf_LOOP_hz,
gain_LOOP_db for each.
"""

import sys

import numpy as np

import gotref_bench as gb
import gotref_meas as gm

LOOPS = ("amp", "r2", "r3")


def core(loop):
    """The core's cells wired as in spice/gotref_core.spice, one net broken."""
    vg_amp = "bx" if loop == "amp" else "vg"
    x_mir = "bx" if loop == "r2" else "x"
    r_mir = "bx" if loop == "r3" else "r"
    load = {"amp": "vg", "r2": "x", "r3": "r"}[loop]
    taps = " ".join(f"tap{k}" for k in range(gb.N_TAPS))
    return f"""xptat vdd 0 vg dp dn gotref_ptat
xamp vdd 0 dn dp {vg_amp} ib gotref_amp
xctat vdd 0 ip ic vgc vgn x r gotref_ctat
xmirror vdd 0 vg vgc vgn ip ic ib isense isum isum icv {x_mir} {r_mir} gotref_mirror
xstartup vdd 0 vg isense gotref_startup
xrdac vdd 0 isum icv {taps} vref gotref_rdac
xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 {taps} gotref_trim
{gb.trim_ties(gb.CODE_NOMINAL)}
CL vref 0 2p
* loop probe: driver side bx, load side {load}
Vi bx {load} dc 0 ac 1
Ii 0 bx dc 0 ac 0
"""


def run(c, loop):
    body = f"""Vdd vdd 0 {c.vdd}
{core(loop)}
.control
set num_threads=1
op
print v(dp)
ac dec 40 1 1e9
alter @ii[acmag] = 1
alter @vi[acmag] = 0
ac dec 40 1 1e9
let br = real(ac1.v(bx))
let bi = imag(ac1.v(bx))
let cr = real(ac2.i(vi))
let ci = imag(ac2.i(vi))
wrdata loop_{loop}.txt br bi cr ci
.endc
"""
    # the bench wires the core itself: of the levels above, only the trim logic
    text = gb.deck(f"loop: {loop} loop, probe at the break", body, c, levels=[gb.LOGIC])
    log = gb.simulate(f"loop_{loop}", text, c)
    dp = gm.require(gm.read_prints(log), ["v(dp)"])["v(dp)"]
    if dp < 0.03:
        raise gm.SpecError(f"{loop}: core not running in the operating point (dp = {dp:.4f} V)")
    f, br, bi, cr, ci = gm.read_wrdata_vectors(c.dir / f"loop_{loop}.txt", 4)
    t = gm.tian_loop_gain(br + 1j * bi, cr + 1j * ci)
    pm, fu = gm.phase_margin(f, t)
    return pm, fu, 20 * np.log10(abs(t[0]))


def main():
    c = gb.Corner()
    pms = []
    for loop in LOOPS:
        pm, fu, g0 = run(c, loop)
        pms.append(pm)
        print(f"pm_{loop}_deg = {pm:.2f}")
        print(f"ugf_{loop}_hz = {fu:.4g}")
        print(f"gain_{loop}_db = {g0:.2f}")
    print(f"pm_deg = {min(pms):.2f}")


if __name__ == "__main__":
    try:
        main()
    except gm.MeasureError as e:
        sys.exit(f"loop: {e}")
