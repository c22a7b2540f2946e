"""startup: start-up of Gotref from each supply ramp and from the zero state
(architecture §4; rows startup, startup_zero; second review, cases 1 and 4; design
review R14, R15).

The supply, 0 to the corner's vdd in tramp (10 us or 1 ms, the row's parameter),
powers up three times in one transient: from discharged nodes; after 20 us off; and
after 2 ms off (each power-off falls in 10 us). The trim pins are strapped through
10 kOhm to the supply at the best code of this corner (found first, as in the trim
bench: all 32 taps in one operating point), and vref drives 2 pF.
For each power-up: its final Vref (mean of the last 10 us of a 300 us hold) must be
within 0.75 % of 400 mV, else the run fails (a core settled in a wrong state is no
start-up); settling is the time from the supply crossing 0.9 V to Vref staying within
1 % of that final value.
The zero state (design review R14): a second transient with the supply already up at
the corner's vdd, started from the gate lines vg, vgc and the sense node isense at
vdd (.ic without uic: the operating point is solved with those three nets held at vdd,
so every other node starts where that state leaves it, and they are let go at t = 0).
Its final Vref (the last 10 us of the record) must also be within 0.75 % of 400 mV;
settling is the time from t = 0 to Vref staying within 1 % of it. If the final Vref is
not there, the core did not start: the bench says so and prints the record's length
(600 us) as settle_zero_us, a bound that the row can't meet.
The bench parameter state chooses the case: unset or "ramps", the three power-ups
(needs tramp; prints settle_us, the worst of the three, and each power-up's figures);
"zero", the zero state alone (no tramp; prints settle_zero_us, final_zero_mv). Either
prints the code.
"""

import sys

import numpy as np

import gotref_bench as gb
import gotref_meas as gm
from trim import op_taps

HOLD = 300e-6
FALL = 10e-6
OFFS = (20e-6, 2e-3)
FINAL_WINDOW = 10e-6
V_CROSS = 0.9
ZERO_STOP = 600e-6
# rshunt: 1 TOhm from every node to ground (1 pA at 1 V, far below any current the bench
# or the circuit depends on). Without it ngspice stopped with "timestep too small" at the
# start of the third power-up (after 2 ms off, nodes near 0 V) on the extracted core.
# The zero state: the nets held at vdd until t = 0 (as the macro's top names them).
ZERO_NETS = ("xdut.xcore.vg", "xdut.xcore.xvcore.vgc", "xdut.xcore.isense")


def seconds(text):
    units = {"u": 1e-6, "m": 1e-3, "n": 1e-9}
    text = text.strip().lower()
    if text and text[-1] in units:
        return float(text[:-1]) * units[text[-1]]
    return float(text)


def supply(vdd, tramp):
    """PWL points and the start of each power-up."""
    pts, starts, t = [(0.0, 0.0)], [0.0], 0.0
    t += tramp
    pts.append((t, vdd))
    for off in OFFS:
        t += HOLD
        pts.append((t, vdd))
        t += FALL
        pts.append((t, 0.0))
        t += off
        pts.append((t, 0.0))
        starts.append(t)
        t += tramp
        pts.append((t, vdd))
    t += HOLD
    pts.append((t, vdd))
    return pts, starts, t


def zero_state(c, code):
    """Settling (s) and final Vref (V) from the zero state with the supply up."""
    ic = " ".join(f"v({n})={c.vdd:g}" for n in ZERO_NETS)
    body = f"""Vdd vdd 0 {c.vdd}
{gb.trim_ties(code)}
{gb.dut()}
CL vref 0 2p
.ic {ic}
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
tran 0.5u {ZERO_STOP:.9g}
wrdata startup_zero.txt v(vref) v(xdut.xcore.vg)
.endc
"""
    gb.simulate("startup_zero", gb.deck(f"startup: zero state, code {code}", body, c), c)
    t, vref, vg = gm.read_wrdata_vectors(c.dir / "startup_zero.txt", 2)
    return zero_figures(t, vref, vg, c.vdd)


def zero_figures(t, vref, vg, vdd, stop=ZERO_STOP):
    """(settling in s, final Vref in V, started) of a zero-state record.

    The record must start with vg at vdd (the zero state), else BadDataError. Its final
    Vref is the mean of the last FINAL_WINDOW. If that is within 0.75 % of 400 mV, the
    settling is the time from t = 0 to Vref staying within 1 % of it. If it is not, the
    core did not start (or settled in a wrong state): the settling returned is the
    record's length, stop (600 us), a bound that the row (at most 200 us) can't meet,
    and started is False, so that the row fails with a figure."""
    t = np.asarray(t, dtype=float)
    vref = np.asarray(vref, dtype=float)
    vg = np.asarray(vg, dtype=float)
    if not (t.size == vref.size == vg.size) or t.size < 3:
        raise gm.BadDataError("zero state: records of unequal or too short length")
    if abs(vg[0] - vdd) > 1e-3:
        raise gm.BadDataError(f"zero state: vg starts at {vg[0]:.4f} V, not at vdd {vdd:g} V")
    last = vref[t >= t[-1] - FINAL_WINDOW]
    if last.size < 3:
        raise gm.BadDataError("zero state: too few points in the final window")
    final = float(last.mean())
    if not gm.within(final, gm.VREF_TARGET_V, 0.75):
        return float(stop), final, False
    return gm.settle_time(t, vref, 0.0, final, 0.01), final, True


def main():
    c = gb.Corner()
    state = c.env.get("SIGNOFF_STATE", "ramps")
    if state not in ("ramps", "zero"):
        raise gm.BadDataError(f"SIGNOFF_STATE = {state!r}: expected ramps or zero")
    code = gm.best_code(op_taps(c))
    if state == "zero":
        settle0, final0, started = zero_state(c, code)
        if not started:
            print(f"startup: zero state: final Vref {final0 * 1e3:.3f} mV is not within 0.75 % "
                  f"of 400 mV: no start within the {ZERO_STOP * 1e6:.0f} us record")
        print(f"settle_zero_us = {settle0 * 1e6:.3f}")
        print(f"final_zero_mv = {final0 * 1e3:.3f}")
        print(f"code = {code}")
        return
    tramp = seconds(c.param("tramp"))
    pts, starts, stop = supply(c.vdd, tramp)
    pwl = " ".join(f"{t:.9g} {v:g}" for t, v in pts)
    body = f"""Vdd vdd 0 pwl({pwl})
{gb.trim_ties(code)}
{gb.dut()}
CL vref 0 2p
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
tran 0.5u {stop:.9g}
wrdata startup.txt v(vref) v(vdd)
.endc
"""
    gb.simulate("startup", gb.deck(f"startup: tramp {tramp:g} s, code {code}", body, c), c)
    t, vref, vdd = gm.read_wrdata_vectors(c.dir / "startup.txt", 2)
    level = min(V_CROSS, c.vdd) - 1e-4
    worst = 0.0
    names = ("first", "short_off", "long_off")
    for name, t0 in zip(names, starts):
        t_end = t0 + tramp + HOLD
        win = (t >= t0) & (t <= t_end + 1e-12)
        tw, vw, sw = t[win], vref[win], vdd[win]
        t_cross = gm.crossing_time(tw, sw, level, rising=True)
        last = vw[tw >= t_end - FINAL_WINDOW]
        if last.size < 3:
            raise gm.BadDataError(f"{name}: too few points in the final window")
        final = float(last.mean())
        gm.require_within(final, gm.VREF_TARGET_V, 0.75, f"{name} power-up, final vref")
        settle = gm.settle_time(tw, vw, t_cross, final, 0.01)
        worst = max(worst, settle)
        print(f"settle_{name}_us = {settle * 1e6:.3f}")
        print(f"final_{name}_mv = {final * 1e3:.3f}")
    print(f"code = {code}")
    print(f"settle_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except gm.MeasureError as e:
        sys.exit(f"startup: {e}")
