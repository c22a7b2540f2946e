# Line sensitivity of 8.3 %/V from the curvature branch

**Symptom.** line bench (signoff sim, schematic), tt: 8.33 %/V; I_X moved from 181 to 213 nA between 0.9 and
1.32 V while I_P and I_C moved under 0.3 %.

**Cause.** MN_C2's drain was the vgn node, which sits a V_SG below vdd: its V_DS moved
0.41 V with the supply, and through drain-induced barrier lowering its V_GS, hence
r = V_GS(MN_K) - V_GS(MN_C2) and I_X.

**Fix.** Cascode MNCC (2u/2u, gate at d) holds MN_C2's drain near 0.3 V, close to
MN_K's V_DS: 0.64 %/V at tt (line bench, schematic). R3, the P copy and the string
were then fitted again, as I_X had moved.
