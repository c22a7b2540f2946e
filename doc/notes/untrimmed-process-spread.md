# The untrimmed Vref moves too far with process (design review R13)

**Symptom.** The trim range is fixed by the specification (5 bits, about 4 mV, 124 mV).
The first cut read tap 13 at 461.0 mV at ss with bcs passives and 350.2 mV at ff with
wcs passives (27 C, 1.0 V): process and passives used 111 of the 124 mV, and the chosen
codes reached 0.

**Cause.** Vref is the sum of a PTAT part, which is a ratio and does not move with process
(isp 205.5, 206.7, 203.6 nA at tt, ss, ff, 27 C, typical passives), and a CTAT part set by
the gate-source voltage of MN_C, which moves with the threshold: isc +22 % at ss, -12 % at
ff. The relative spread of a weak-inversion V_GS is about dV_TH/V_GS0 (V_GS0 its value
extrapolated to 0 K) whatever the length; the CTAT part is about 60 % of Vref. Passives
move Vref by 2 to 3 % only (the currents follow 1/R, the string R).

**Attempts** (scratch operating points, 27 C, 1.0 V; Vref against tt):

| attempt | ss bcs | ss wcs | ff bcs | ff wcs |
|---|---|---|---|---|
| MN_C 8 x 0.5u/0.13u, present curvature path | +57 mV | +48 mV | -40 mV | -49 mV |
| MN_C 8 x 1u/4u (longer L; R2 refitted) | +48 | +35 | -33 | -45 |
| MN_C 8 x 1u/1u | +52 | +39 | -35 | -47 |
| the fraction of r into x, 0.5 to 1 | within 2 mV of the first row | | | |

Longer L narrows the spread by about 15 % but makes the corners' TC worse (96 ppm/C at ss
and ff with 4 um against 59) and cannot reach the plan's 22 mV: the spread is the
threshold's, not the short channel's. The gate-source difference r feeds back (a higher
I_C lowers r and x) but only by about 7 %.

**Fix.** 0.13 um is kept, and 400 mV now sits at code 14 (taps 344 + 4 k mV) instead of 13,
where the codes chosen at the four crossings are centred in the range. First tried at code
15 from scratch operating points of the schematic core (codes 2, 4, 26, 29); on the extracted
core the trim bench's searches gave 3, 5, 27 and 30 at code 15 (signoff run, 2026-12-25), one
past the row's end at ff with wcs passives; at code 14 they are 2, 4, 26 and 29. The rows of the
project's own (codes inside 2..29) hold, at their ends; the plan's budget (process and
passives within 22 mV, with 3-sigma mismatch within 58 mV) does not: process and passives
alone take about +59/-50 mV, and the mismatch run's 3-sigma is 30 mV (README).
