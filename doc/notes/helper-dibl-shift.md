# Taps moved 16 mV after the R2 loop's helper changed

**Symptom.** trim bench (signoff sim, schematic), tt: tap 13 at 383.8 mV instead of 399.9 mV, and a TC of
295 ppm/C at code 13, after MH1 became 0.3u/40u.

**Cause.** MH1's larger V_GS raised node d, MN_C's drain, from 0.2 to 0.55 V; MN_C
(L = 0.13 um) has strong drain-induced barrier lowering, so its V_GS and I_C fell 7 %.

**Fix.** Balance fitted again on the sweep of the copies' currents (P copy 1.333 units,
R3 188 kOhm, string RA 366 kOhm, RB 346 kOhm, RS 10.45 kOhm).
