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
three corners at once (design review R12): 0.75 and isc = 1.5 units against isp's one
(1.57 units since the pair's junctions were balanced a second time).

**Ablation (one run with the term alone removed), present circuit.** Scratch dc sweeps
of the schematic, -40 to 125 C in 5 C steps, ammeters on isp and isc, code 14 of the
string; with the term: the present circuit (PTAT pair balanced by eight dummy units with
their inner node at p1, design note "The PTAT pair's drain junctions leak unequally when
hot"; isc 1.57 units); without: MN_C's source at vss (x = V_GS(MN_C) only), R2 2900 um
(I_C at 27 C kept: 308 nA), and the isc weight refitted on the three corners (0.52 of
present). Each curve is scaled to 400 mV at 27 C (the trim). Vref in mV:

| T (C) | -40 | -25 | -10 | 5 | 20 | 35 | 50 | 65 | 80 | 95 | 110 | 125 | box (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, with | 399.0 | 399.5 | 399.8 | 400.0 | 400.0 | 399.9 | 399.7 | 399.3 | 398.7 | 398.1 | 397.4 | 397.2 | 43.5 |
| tt, without | 397.7 | 398.6 | 399.3 | 399.8 | 400.0 | 400.0 | 399.7 | 399.3 | 398.6 | 397.8 | 396.9 | 396.5 | 53.7 |
| ss, with | 398.5 | 399.2 | 399.6 | 399.9 | 400.0 | 399.9 | 399.7 | 399.4 | 398.9 | 398.3 | 397.6 | 397.1 | 43.4 |
| ss, without | 396.8 | 397.9 | 398.9 | 399.5 | 399.9 | 400.1 | 400.0 | 399.8 | 399.3 | 398.7 | 398.0 | 397.5 | 50.3 |
| ff, with | 397.3 | 398.2 | 398.9 | 399.5 | 399.9 | 400.1 | 400.2 | 400.1 | 399.9 | 399.8 | 400.0 | 400.7 | 51.2 |
| ff, without | 396.6 | 397.8 | 398.7 | 399.4 | 399.9 | 400.1 | 400.1 | 399.8 | 399.3 | 398.8 | 398.7 | 399.8 | 53.7 |

Without the term the bow comes back: the cold end falls 0.7 to 1.7 mV further at every
corner, the hot end 0.7 mV (tt) and 0.9 mV (ff) further (at ss it ends 0.4 mV higher), and
the box grows at all three. With it, the curve is
flatter but still a bow at tt and ss (at ff the amplifier's offset, which grows when hot,
turns it up above 110 C): the correction is short of the bow. Why it can't be made large
enough within the power row, and the three attempts to make it so, are in the design note
"Vref(T) is a bow, not an S". (The first measurement, before the second junction fix,
found the cold end 2.3 to 2.9 mV lower without the term; that circuit's hot end fell 4 to
7 mV from the over-balanced pair.) The figures that count are the tc bench's on the
extracted core (README).
