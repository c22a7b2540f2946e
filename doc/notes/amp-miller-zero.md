# Amplifier loop with 4 degrees of phase margin

**Symptom.** loop bench (signoff sim, schematic), tt: pm_amp_deg = 3.8 with C1 (2.4 pF) from o1 to vg.

**Cause.** The Miller capacitor feeds o1 forward to vg: a right-half-plane zero at
gm6/C1 (about 310 kHz), next to the crossing near 260 kHz.

**Fix.** RZ, 310 kOhm of rppd in series with C1, above 1/gm6 (210 kOhm at tt): the zero
moves into the left half-plane. pm_amp_deg 64.8 at tt, 69.1 at slow, 60.2 at fast
(loop bench, schematic).
