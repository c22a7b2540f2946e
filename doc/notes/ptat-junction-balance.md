# The PTAT pair's drain junctions leak unequally when hot (design review R10)

**Symptom.** First landing (schematic): Vref(T) turned up above 100 C at every corner, and
the fast corner missed line (5.13 %/V), PSRR and the branch floor. The a*I_P copy into the
string ran 8.8 % (tt) to 11.2 % (ff) above the trend of its own values below 85 C at
125 C, alike at tt and ff: a junction leak, which the kit's corners do not scale.

**Cause.** MP1 is one composite unit, MP2 eight. Each unit's drain (XB) and inner node
(XA drain, XB source) leak from the n-well at vdd; MP2's sixteen junctions feed dn through
its channels, MP1's two feed dp. The amplifier holds dp = dn over equal loads, so it
starves MP2 by the difference: the PTAT current rises hot and follows vdd - V(dn).
Seven long-channel dummy drains on dp alone (XB shape only) left a +2.3 to +2.8 % rise at
125 C: the inner nodes' leak was still unmatched.

**Fix.** Dummy composite units on dp: each an XA 4u/20u with its gate at vdd (off) under
an XB 16u/0.5u ng=4 on vg, so that its inner node's leak reaches dp through XB as MP2's
does. Scratch dc sweeps of the schematic core (ammeters on the copies, code 13, -40 to
125 C, tt/ss/ff at their corner supplies):

| dummies on dp | circuit | a*I_P copy at 125 C against its trend, tt / ss / ff | I_P change, 0.9 to 1.32 V, ff 125 C | Vref box at code 13, tt / ss / ff |
|---|---|---|---|---|
| none | first landing | +8.8 / +8.1 / +11.2 % | +4.0 % | 90 / 267 / 246 ppm/C |
| 7 XB drains only | first landing | +2.3 / +2.3 / +2.8 % | not run | 167 / 184 / 258 ppm/C |
| 7 composite units | first landing | -0.3 / -0.5 / +0.7 % | not run | 222 / 184 / 261 ppm/C |
| 7 composite units | present curvature path | not run | +0.96 % (line 1.90 %/V) | 53 / 59 / 84 ppm/C |
| 7.5 (one half unit more) | present curvature path | not run | line 1.49 %/V | 85 / 85 / 78 ppm/C |
| 8 composite units | present curvature path | not run | +0.45 % (line 1.06 %/V) | 117 / 112 / 86 ppm/C |

(First-landing rows: its copy weights, code 13; the box figures there are of the untuned
weights. Present rows: the curvature path of design review R11 and the weights fitted
on the three corners, code 13 of the present string.)

The eighth unit stands for the leak of MP2's eight sources, which sit at s2, 70 mV below
their well, and also feed dn; but that junction sits at 70 mV of reverse bias and the
dummy's at about vdd, so no count balances both the supply and the temperature at once:
seven leave the fast corner's line at 1.90 %/V (limit 1.5), eight overshoot when hot at
tt and ss (a droop of 7 mV from 110 to 125 C at tt). Eight are kept: they meet the
binding line row with margin and keep tc inside 150 ppm/C; the cost is the stretch row
and the hot droop, listed on signoff/pending. A dummy that sits at the bias of s2 would
balance both and is the next thing to try.
