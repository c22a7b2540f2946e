# The curvature copy did no useful work (design review R11)

**Symptom.** With the PTAT pair's leak balanced (design note "The PTAT pair's drain
junctions leak unequally when hot"), Vref(T) of the first cut was a plain concave bow, and a
fit of the copies' weights over the three corners gave its curvature copy no weight
(c = -0.05 .. 0, either sign; scratch fits of the branch currents, -40 to 125 C). The
S-shape that the first landing showed was the leak.

**Cause.** The first cut's pair fed MN_K (one unit) with I_C and MN_C2 (eight) with I_P:
r = n*V_T*ln(8*I_C/I_P), whose T*lnT term n*(gamma - 1)*(k/q)*T*lnT (gamma = dlnI_C/dlnT,
about -1.3) is concave, the same sign as the bow, not the opposite. Fitted to the measured r
(-40 to 125 C in 5 C steps), that term is -2.8 to -3.9 k/q at the three corners. Its copy
(I_X = r/R3 - I_P) was also mostly the linear -I_P.

**Fix.** The pair's currents are swapped (MN_K at I_P, MN_C2 at I_C), so
r = n*V_T*ln(8*I_P/I_C) carries +3.7 to +5.8 k/q of T*lnT (convex), and it enters as the
reference paper does it (the MOS-only curvature-compensated reference paper, §2.1): MN_C's
source sits at rt (3/4 of r, from the divider RDA, RDB, plus I_P*(RDA || RDB)), so
x = V_GS(MN_C) + V(rt) and I_C = x/R2 carries the correction into every vgc copy. A sink MS,
driven from MN_C2's drain, takes the currents that MN_C2 and MN_C bring into r (a flipped
follower), so no resistor has to carry them, and R3, the curvature line vgn with its two
copies (r, icv) are gone: the supply current fell from 2.43 to 2.16 uA at tt.
The fraction of r (1, 0.9, 0.75, 0.6, 0.5 tried) and the weight of isc were chosen on the
three corners at once (design review R12): 0.75 and isc = 1.5 units against isp's one.

**Ablation (one run with the term alone removed).** Scratch dc sweeps of the schematic,
-40 to 125 C in 5 C steps, ammeters on isp and isc, code 13 of the string; with the term:
the present circuit; without: MN_C's source at vss (x = V_GS(MN_C) only), R2 3000 um
(I_C at 27 C kept), and the isc weight refitted on the three corners (0.53 of present).
Each curve is scaled to 400 mV at 27 C (the trim). Vref in mV:

| T (C) | -40 | -25 | -10 | 5 | 20 | 35 | 50 | 65 | 80 | 95 | 110 | 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, with | 397.8 | 398.6 | 399.2 | 399.6 | 399.9 | 400.1 | 400.1 | 399.9 | 399.5 | 398.5 | 396.5 | 392.6 |
| tt, without | 395.2 | 396.7 | 397.9 | 399.0 | 399.8 | 400.4 | 400.7 | 400.8 | 400.6 | 399.6 | 397.4 | 392.8 |
| ss, with | 397.5 | 398.4 | 399.1 | 399.6 | 399.9 | 400.1 | 400.1 | 400.0 | 399.5 | 398.6 | 396.7 | 392.8 |
| ss, without | 394.6 | 396.2 | 397.6 | 398.8 | 399.7 | 400.4 | 400.9 | 401.1 | 401.0 | 400.2 | 398.2 | 393.9 |
| ff, with | 396.0 | 397.1 | 398.2 | 399.1 | 399.8 | 400.4 | 400.8 | 401.0 | 401.0 | 400.7 | 399.8 | 396.8 |
| ff, without | 393.7 | 395.5 | 397.2 | 398.5 | 399.7 | 400.6 | 401.3 | 401.7 | 401.7 | 401.3 | 400.1 | 397.3 |

Without the term the bow comes back: the cold end falls 2.3 to 2.9 mV further and the
peak rises, at every corner. With it, the cold half is flat within 2.5 mV, but the curve is
not yet an S: the correction is short of the bow (an ideal T*lnT term would need about
2.5 to 3 k/q more, scratch fits), and above 100 C the leak balance of the PTAT pair
(eight dummy units, chosen for the line row) pulls Vref down by 4 mV at tt and ss. The
figures that count are the tc bench's on the extracted core (README).
