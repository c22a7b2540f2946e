# The start-up's bleeder leaks through its gate when fast and hot

**Symptom.** Scratch ngspice runs of the branch bench's deck with 0 V ammeters on the
start-up's supply pin, its sense node and, inside the start-up, the bleeder's gate
(2026-12-25, whole macro, code 14, -40 to 125 C at each corner's supply; the runs behind
the datasheet's section 7): once the core runs, the start-up costs 38.5 to 50.2 nA at tt
and 20.6 to 31.4 nA at slow, but 145.5 to 228.4 nA at fast, 7 % of the supply current at
125 C. The design note "The start-up did not fire from the zero state" gave 18 to 69 nA
for the bleeder, its channel alone.

**Cause.** The bleeder MB is one 0.15u/480u NMOS with its gate at vdd: 72 um^2 of thin
oxide under the full supply. Its gate current is 5.4 to 15.9 nA at tt, 1.0 V, and 75.8 to
230.4 nA at fast, 1.32 V, over -40 to 125 C. At fast, 125 C the gate current feeds the
sense node and the bleeder's channel sinks nothing; the core starts there from its own
leakage (the zero-state start-up settles in 27.8 us at fast, signoff run of 2026-12-25).

**Fix.** Not made in this round. The row that binds power (2.5 uW at tt, 27 C) holds
with 2.20 uW, and no row limits the current at fast; the datasheet states the draw.
A bleeder with less oxide under less voltage (a gate below vdd from a divider that itself
draws nothing, or a shorter device stacked under a diode) is the next thing to try; a
thick-oxide device is ruled out by the specification's single threshold (§3).
