# Line, PSRR, TC and branch currents missed at the fast corner

**Symptom.** signoff run signoff/gotref.toml, 2026-12-25, schematic, fast (ff, 1.32 V,
125 C): line 5.13 %/V, psrr 34.2 dB, tc 288.8 ppm/C, branch_current 66.8 nA (the
curvature copy), the I_C copies 93-96 nA; tc also 215.5 ppm/C at slow.

**Cause, as far as found.** Single-block operating points at ff, 125 C: I_P rises 4 %
from 0.9 to 1.32 V (I_C 1.4 %, I_X falls 14 %); it is not R1's body bias, not the
start-up, not the composite's cascode length, and the amplifier's offset moves only
0.44 mV (0.6 % of I_P). I_C = V_GS(MN_C)/R2 and I_X = r/R3 - I_P both shrink when fast
and hot. The a/b balance is fitted at tt only, so the linear TC moves with process.
Raising the fast-hot branches costs current the power row lacks (2.43 of 2.5 uW at tt).

**Fix.** Found and fixed at their causes in the next round (design notes "The PTAT pair's
drain junctions leak unequally when hot", "The curvature copy did no useful work", "PSRR
lost through the Miller capacitor"): I_P's rise with supply was the PTAT pair's unequal
drain junctions (design review R10); the curvature line I_X = r/R3 - I_P and its copy are
gone; the a/b weights are fitted on the three corners at once (R12). The present figures
are in README.
