"""The trim search: the tap nearest 400 mV at the corner's supply and temperature, read from
one operating point of the whole circuit, then confirmed by a transient through the trim
pins from the running state (pins driven through 1 kOhm with 50 ns edges, 2 pF on vref,
the slowest tap switch settling within some twenty time constants). A run whose transient
disagrees with its tap, before or after the switch, is a dead or wrong operating point
and fails. reach_foot_mv and reach_top_mv say how far the untrimmed tap lies inside what
codes 31 and 0 can bring within 0.75 %. The parameter passives rewrites the res and cap
lines of the run's own copy of signoff's header, for the process and passive crossings
(design review R13).
"""
import sys

import numpy as np

import gotref_bench as gb
import gotref_meas as gm

T_SWITCH = 20e-6
T_STOP = 100e-6
WINDOW = 10e-6
AGREE_V = 1e-3          # transient against operating point


def op_taps(c):
    probes = gb.tap_probes() + [gb.DP, "v(vref)"]
    body = f"""Vdd vdd 0 {c.vdd}
{gb.trim_ties(gb.CODE_NOMINAL)}
{gb.dut()}
CL vref 0 2p
.control
set num_threads=1
op
""" + "".join(f"print {p}\n" for p in probes) + ".endc\n"
    log = gb.simulate("trim_op", gb.deck("trim: all taps in one operating point", body, c), c)
    vals = gm.require(gm.read_prints(log), probes)
    if vals[gb.DP] < gb.DP_RUNNING_V:
        raise gm.SpecError(f"core not running in the operating point: dp = {vals[gb.DP]:.4f} V")
    return np.array([vals[p] for p in gb.tap_probes()])


def pin_source(bit, level, vdd):
    """A PWL source: 0 until T_SWITCH, then level * vdd with a 50 ns edge."""
    hi = vdd if level else 0.0
    return (f"Vpin{bit} pin{bit} 0 pwl(0 0 {T_SWITCH:g} 0 {T_SWITCH + 50e-9:g} {hi:g})\n"
            f"Rpin{bit} pin{bit} trim{bit} 1k")


def tran(c, code, taps):
    bits = gb.code_bits(code)
    pins = "\n".join(pin_source(b, bits[b], c.vdd) for b in range(gb.TRIM_BITS))
    body = f"""Vdd vdd 0 {c.vdd}
{pins}
{gb.dut()}
CL vref 0 2p
.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.1u {T_STOP:g}
wrdata trim_tran.txt v(vref)
.endc
"""
    gb.simulate("trim_tran", gb.deck(f"trim: transient at code {code}", body, c), c)
    t, v = gm.read_wrdata(c.dir / "trim_tran.txt", ncols=2)
    before = v[(t > T_SWITCH - WINDOW) & (t < T_SWITCH)]
    after = v[(t > T_STOP - WINDOW)]
    if len(before) < 5 or len(after) < 5:
        raise gm.BadDataError("transient record too short")
    v0, vf = float(before.mean()), float(after.mean())
    if abs(v0 - taps[0]) > AGREE_V:
        raise gm.SpecError(f"at code 0 the transient gives {v0 * 1e3:.2f} mV, tap 0 is {taps[0] * 1e3:.2f} mV")
    if abs(vf - taps[code]) > AGREE_V:
        raise gm.SpecError(f"at code {code} the transient gives {vf * 1e3:.2f} mV, tap is {taps[code] * 1e3:.2f} mV")
    return vf


def main():
    c = gb.Corner()
    c.set_passives(c.env.get("SIGNOFF_PASSIVES", "corner"))
    taps = op_taps(c)
    code = gm.best_code(taps)
    vref = tran(c, code, taps)
    for k, v in enumerate(taps):
        print(f"tap{k}_mv = {v * 1e3:.3f}")
    print(f"code = {code}")
    print(f"vref_untrimmed_mv = {taps[gb.CODE_NOMINAL] * 1e3:.3f}")
    print(f"vref_mv = {vref * 1e3:.3f}")
    print(f"err_pct = {gm.err_pct(vref):.4f}")
    foot, top = gm.reach_room(taps, gb.CODE_NOMINAL)
    print(f"reach_foot_mv = {foot * 1e3:.3f}")
    print(f"reach_top_mv = {top * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except gm.MeasureError as e:
        sys.exit(f"trim: {e}")
