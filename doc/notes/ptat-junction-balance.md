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

The eighth composite unit was kept at first (line met at fast, 1.06 %/V), but it pulled
I_P 2.4 % below its own trend at tt, 125 C, and Vref fell 7 mV from 110 to 125 C.

**Second fix: the dummies' inner node at p1.** PSP junction currents at a schematic
operating point (tt, 1.0 V, 125 C) showed why no count of composite dummies could balance
both the supply and the temperature: a dummy whose XA is off carries only its own leak,
so its XB (gate on vg) lets its inner node pd fall to a drain's reverse bias. That node
leaked 0.71 nA, where MP2's inner node p2 (at about 0.1 V of reverse bias, with the unit's
current flowing) leaks 0.40 nA and MP1's p1 0.25 nA. Now each dummy unit has both parts
off with the gate at vdd: its XA (4u/20u) runs from vdd to p1 and its XB (16u/0.5u ng=4,
as MP2's) from p1 to dp. Its drain sits at dp's bias, as MP2's drains sit at dn's, and
its inner junctions at p1's, beside MP1's; the XB's off-current only shares MP1A's current
with MP1B, both into dp. Eight such units (seven left dp 1.55 nA short at tt, 125 C).
Leak into dp and p1 against dn, the p2 nodes and s2 (sums of the PSP junction currents,
schematic op at 125 C): 15.10 / 14.97 nA at tt 1.0 V, 21.34 / 20.68 at ff 1.32 V, 12.63 /
12.69 at ss 0.9 V; with the eight composite units, 18.40 / 14.98 nA at tt.

Scratch dc sweeps of the schematic (ammeters on the copies, code 14, -40 to 125 C; line
at 125 C for fast, the corners' supplies otherwise):

| dummies on dp | isp at 125 C against its -40..60 C trend, tt / ss / ff | line at fast (125 C) | Vref box at code 14, tt / ss / ff |
|---|---|---|---|
| 8 composite units (XB on vg) | -2.4 / -2.5 / -1.5 % | 1.33 %/V | 115 / 112 / 78 ppm/C |
| 7 composite units | not run | 2.15 %/V | 50 / 58 / 105 ppm/C |
| 7 units, both off, inner node at p1 | not run | 1.75 %/V | 70 / 62 / 179 ppm/C |
| 8 units, both off, inner node at p1 (present) | -0.2 / -0.2 / -0.8 % | 0.88 %/V | 44 / 43 / 51 ppm/C |

(The present row is with the isc copy refitted to 1.57 units on the three corners at once
(design review R12); the others with 1.5 units. Box figures at code 14 at every corner,
trimmed by scaling to 400 mV at 27 C; the signoff run's figures, trimmed by code on the
extracted core, are in README.) The figures that count are the tc and line rows of the
signoff run (README).
