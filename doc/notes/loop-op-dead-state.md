# The loop bench's operating point landed in the dead state at one crossing

**Symptom.** `make crossings` on 2026-12-25 (doc/crossings.md, the run written at 13:11):
at ss, -40 C, 0.9 V with bcs passives the loop bench stopped with "fvf: core not running
in the operating point (dp = 0.0011 V)", so phase_margin, loop_r2 and loop_fvf stand there
as not measured. The amplifier and R2 loops had 63.3 and 62.4 degrees at the same
crossing; every other bench (start-up from both ramps and from the zero state, trim,
branch) ran the core there.

**Cause.** A self-biased core has a dead dc state beside its running one, and ngspice's
operating point of the follower loop's deck found a point near it: dp 1.1 mV, vg 0.58 V,
c2 at 0.89 V, the start-up's enable low. It is not a state the circuit stays in: a 600 us
transient of the same deck from that point runs up to dp 78.9 mV and Vref 453 mV (code
14 at that crossing; scratch ngspice run of the crossing's deck). The bench took the first
operating point it was given.

**Fix.** benches/loop.py redoes an operating point with dp below 30 mV once: a 600 us
transient of the same deck from it, whose final values of the macro's nets seed
(.nodeset) the operating point of the ac runs; the core must then run, else the run
fails. `signoff sim benches/crossings.toml loop --corner ss_m40_0v90_bcs --samples 0`
after the fix: amplifier loop 63.3 degrees, R2 loop 62.4, follower loop 87.3, all met
(the bench printed that it redid the follower loop's point). The next whole run of `make
crossings` (doc/crossings.md, written 14:46) redid it there too, and met every loop row at
all eight crossings.
