# A loop-gain formula that read -1 for a loop of gain 99

**Symptom.** A test loop of known gain (99 at DC, poles at 1 kHz and 1 MHz) read
T(0) = -1.01 (ngspice, tests/cases/loop/known_loop.sp); on the core (schematic, tt), the loop bench rejected the amplifier's loop as positive
feedback.

**Cause.** The four-quantity formula used did not match the probe's orientation and
current sign in ngspice.

**Fix.** Loop gain derived for this probe (0 V source from driver side x to load side
y, current source into x): T_v = b/(1-b), T_i = (1-c)/c, T = (b - c)/(1 - b + c).
tests/test_loop.py checks it on analytic loops with either side's impedance larger,
and on the known loop in ngspice.
