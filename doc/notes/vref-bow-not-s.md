# Vref(T) is a bow, not an S

**Symptom.** With the PTAT pair's junctions balanced (design note "The PTAT pair's drain
junctions leak unequally when hot"), the tc bench's curves are a concave bow at tt and
slow, peaking near 20 C and 2 to 3 mV lower at 125 C. The reference paper (the MOS-only
curvature-compensated reference paper, §2.1) shows a sine-like curve: there the curvature
term cancels the bow of V_SG. At fast the curve turns up above 110 C, but that is the
amplifier's offset growing when hot (below), not the curvature term.

**Cause.** Vref is about R_s*(a*I_P + b*x/R2), with x = V_GS(MN_C) + V(rt) and V(rt) =
0.75*r + I_P*(RDA || RDB). Quadratic fits over -40 to 125 C (scratch dc sweeps of the
schematic, tt): V_GS(MN_C) bends by -5.8e-4 mV/C^2, r by +3.0e-4, x by -3.5e-4. To null x's
bow the fraction of r would have to be about 1.9; a divider gives at most 1.
- r = n*V_T*ln(8*I_P/I_C) carries (alpha - gamma)*n*(k/q)*T*lnT, with alpha = 0.92 for
  I_P and gamma = -0.61 for I_C (their exponents in T over the sweep). A pair fed by these
  two currents gives no more; another current costs supply current that the power row
  (2.5 uW; 2.20 used) does not have, and a current more CTAT than I_C falls under the
  branch row's 100 nA when hot.
- r's curvature per unit of its slope is 9.1e-4 /C, V_GS's 6.8e-4 /C: r adds almost as
  much linear TC as curvature, and every millivolt of its linear part must be cancelled
  by more CTAT weight (more isc).
- A second pair stacked on the first (two gate-source voltages at I_P in series) would
  double r but puts ik near 0.8 V at ss, -40 C, against a 0.9 V supply.
- Device bench (one unit biased at the PTAT current with V_DS = V_GS + 0.3 V, -40 to
  125 C, tt, ss and ff): the gate-source voltage of every NMOS shape tried (0.5u/0.13u,
  0.5u/0.5u, 2u/2u, 0.5u/4u, 8u/0.5u) bends by -4.4e-4 to -7.9e-4 per unit of its slope,
  and every PMOS shape (4u/2u, 0.5u/0.13u, 2u/8u, 16u/0.5u) by -8.4e-4 to -1.85e-3. Only
  a long narrow NMOS (0.3u/40u) bends the other way, near its zero-TC point, where its
  slope is -0.18 mV/C: it has almost no CTAT voltage to offer.

**Attempts** (scratch dc sweeps of the schematic, -40 to 125 C in 5 C steps, code 14; the
isc weight refitted on the three corners at once each time; box of the curves scaled to
400 mV at 27 C, tt / ss / ff):
1. Fraction of r 0.75 to 1.0 (RDA shorted): 42 / 43 / 43 ppm/C against 46 / 45 / 45 at
   0.75 (same pair balance); the curves stay a bow, the cold end 0.1 to 0.2 mV higher.
2. The string's foot at r (RB to r instead of vss; the sink MS holds r and takes the
   string's current): r's linear part (825 ppm/C of 400 mV) needs the isc weight four to
   six times present, far over the power row, and even then the corners part: 23 / 181 /
   81 ppm/C at four times, 71 / 115 / 44 at five, 124 / 70 / 97 at six.
3. MN_C deeper in weak inversion, so that x is lower and relatively more CTAT (8 units of
   0.5u/0.5u, 1u/0.5u or 0.5u/0.25u, R2 2430, 2200 or 2900 um to keep I_C at 27 C): at tt
   the bow is nulled and the curve turns into an S (24, 18 and 30 ppm/C at tt; the isc
   weight falls to 0.55 to 0.74 of present), but the linear TC then moves with process
   (ss 77, 81, 65; ff 80, 79, 63 ppm/C), and at ff r stops rising above 95 C: MN_C2 leaves
   saturation (V_DS 44 mV at 125 C; its drain c2 is the sink's gate). A weaker sink
   (0.5u/32u, 0.3u/40u) did not mend it (ss 82 to 86, ff 83 to 86 ppm/C).

**Outcome.** MN_C stays 0.5u/0.13u with 0.75 of r: 44 / 43 / 51 ppm/C at code 14 in the
scratch sweeps, and the signoff run's tc rows (README) meet tc_stretch (80 ppm/C) at all
three corners. The S-shape is not reached; it would need a curvature term with more T*lnT
per unit of linear TC than this pair gives, or a current budget this macro does not have.

**Second pass, after the rest of the specification was built** (three more attempts;
scratch dc sweeps of the schematic, whole circuit with the trim logic, -40 to 125 C in 5 C
steps, the code chosen at 27 C as the tc bench chooses it; ammeters on isp, isc and I_P.
Where a and b are "refitted", the weights were applied to the sweep's own isp, isc and
string currents, not simulated again; every figure below is from these scratch runs, not
from the tc bench.)

4. *r into the string's foot as a voltage.* The string's foot at r (RB to r; the sink MS
   takes the string's current too), isp brought in lower on the string so that a and b keep
   their balance. Two faults in the shape of the idea, both measured:
   - r then hangs on MS's gate voltage: MN_C2's drain c2 drives MS, so the sink's size sets
     V_DS(MN_C2), and r moves by about 2.4 mV per 100 mV of it (tt, -40 C: r 36.3, 38.6,
     40.1 mV at V_DS 0.29, 0.40, 0.49 V with MS 2u/2u, 0.5u/2u, 0.5u/4u): the kit's long
     NMOS keeps a drain-induced shift in weak inversion. A cascode on MN_C2 (gate at ip)
     fixed V_DS only where ip is flat (fast), not at slow, where ip rises 15 mV.
   - the trim scales only the string's current part, not the foot's r, so the linear TC
     follows the code: with MS 0.5u/2u, tt 31.1 (code 15), slow 142.1 (code 4), fast 61.9
     ppm/C (code 27); with MS 2u/2u 65.5 / 74.3 / 237.7.
5. *More of r in the CTAT current.* MN_C's source at k*r + I_P*150 um of rppd, k set by a
   controlled source (a scratch stand-in; a divider gives at most 1), a and b refitted per
   corner and on the three corners at once:
   - per corner the bow is nulled and the curves turn into an S: best box 20.9 / 27.0 /
     25.8 ppm/C at k = 0.75, 16.8 / 23.0 / 29.7 at 1.0, 8.0 / 15.5 / 38.8 at 1.5 (tt / slow /
     fast);
   - on the three corners at once the worst grows instead, 58.5 at k = 0.75, 63.2 at 1.0,
     72.2 at 1.5, 78.7 at 1.75: the per-corner weights part (a/b at k = 1.5: 0.580 tt, 0.595
     slow, 0.475 fast). Two causes, each seen alone:
     - fast turns up above 95 C because the amplifier's offset grows (dn - dp at ff, 1.32 V:
       -0.20 mV at -40 C, -0.31 at 40 C, -1.42 at 120 C), which raises I_P by about 2 %.
       With RLP, RLN 2200 um and M3, M4, M6 1u/16u (below) it stays within -0.36 mV, and
       the per-corner best at k = 1.5 is 8.6 / 14.8 / 13.5, yet on the three at once still
       36.9 / 47.5 / 52.3.
     - the weight that flattens each corner moves with the threshold and the passives, one
       factor at a time at k = 1.5 (a/b): tt 0.585; ff at 1.0 V 0.530; tt with the passives
       at bcs 0.560; ss at 1.0 V 0.570; ss with wcs 0.595; tt at 1.32 V 0.585. A threshold
       shift moves V_GS(MN_C) but not its slope, and a passive shift moves MN_C's bias
       current and so its V_GS by n*V_T*ln(R/R_typ), a PTAT step. The larger r's share,
       the smaller x's CTAT slope and the more a given spread tilts the curve; at k = 0.75
       the tilt is below the bow, at 1.5 above it.
   A stack of two pairs (MN_K2 on MN_K at I_P; MN_C2B following ik over MN_C2 as a diode,
   at I_C) doubles r with no extra branch, but does not fit between the supplies: at ff,
   125 C ik is 0.21 V and MN_C2B keeps 10 to 30 mV of V_DS, while at ss, -40 C, 0.9 V the
   sink's gate c2 reaches 0.83 V (MS 0.3u/30u); no MS size serves both ends.
6. *A trim that also sets the linear TC.* Since the threshold spread moves the untrimmed
   Vref and the needed weight together (ff: Vref low and too PTAT), isp was brought into
   the string at tap 17, so that codes above it trim b alone and codes below trim both
   (segments 13.9 um below, 19.3 um above, RB 1199 um, isc 1.25 units, RDA 150 um, RDB
   removed, so k = 1.0): S-shaped at all three corners, 19.9 / 21.5 / 38.8 ppm/C (codes 15,
   4, 27). But the passives move the untrimmed Vref the same way with the opposite tilt, so
   at the passive crossings it is much worse than the present circuit: ss 1.0 V bcs 78.8
   (present 48.5), ss 0.9 V bcs 93.2 (47.1), ff 1.0 V wcs 96.6 (24.1), ff 1.32 V wcs 93.2
   (20.2) ppm/C, and ff wcs needs code 31, outside the 2..29 that R13 keeps. Not adopted.

**Where this leaves the S.** Each corner alone can be given an S (attempts 3, 5, 6); one
set of weights cannot, because the curvature that the pair adds must be paid for in
linear CTAT slope, and a weak-inversion V_GS spreads in value, not in slope, with its
threshold and its bias current. A reference with an S at every corner would need a trim of
its TC as well as its value (the specification fixes one 5-bit trim), or a CTAT voltage
whose slope follows its value. The present circuit (k = 0.75, uniform trim) keeps the
flattest worst case found over the three corners and the passive crossings.

**Side finding, not adopted.** The amplifier's offset (dn - dp) grows when hot: -0.2 mV
at ff, -40 C, -1.7 mV at ff, 125 C (scratch sweep), because M3, M4 and the input pair run
at 4 to 5 V_T of V_DS there (n1 0.157 V, ib - n1 0.175 V at ff, 125 C, 1.32 V). Raising
the input common mode (RLP, RLN 2200 um) and M3, M4, M6 to 1u/16u cut it to -0.40 mV, but
the box moved by less than 2 ppm/C (44 / 37 / 44 against 46 / 45 / 45): it is left as it
is, since it would redraw the amplifier and add 1900 um of resistor to the core. Second pass
(scratch dc sweeps and operating points of the schematic): the offset comes from the first stage's low drain voltages, not from a leak of one device:
M3, M4 and M6 at 4u/4u instead of 2u/8u (lower V_GS(M3), so more V_SD on the input pair but
less V_DS on M3, M4) made it worse, -8.8 mV at ff, 120 C (8u/2u: -60 mV). Raising the input
common mode with RLP, RLN 2200 um alone (dp 76.7 to 136.0 mV at slow, -40 C) widens the
input-range margin there (lower edge 78.7 to 137.9 mV, upper 228.8 to 169.7 mV; one scratch
operating point of the schematic, the icmr bench's formulas) and moves the schematic's tc-bench-like sweep from
43.6 / 42.4 / 49.0 to 45.4 / 40.2 / 40.3 ppm/C (tt / slow / fast, code chosen at 27 C).
Drawn and run (RLP, RLN 2200 um in the cell and the layout script, 182.2 x 178.9 um, DRC
clean, LVS match; `signoff sim` of every bench at tt, slow and fast on the extracted core,
2026-12-25): tc 37.5 to 44.2 ppm/C (fast 44.2, against 58.5 today), line at fast 0.60 %/V
(1.01 today), input-range margin 137.8 mV at slow, but the amplifier loop's margin fell to
38.8 deg at tt, 38.1 at slow and 53.6 at fast, under the 55 deg row: the larger loads raise
the loop gain by about 5 dB (42.6 dB at slow) and move the pole at dp, dn down. From the
shunt capacitor's history (design note "PSRR lost through the Miller capacitor": 48 to 64 um
gave 10.6 deg), C1 would have to grow to about 100 x 100 um, more than the core has room
for. Not adopted as it stood; and it does not give the S either (fast loses its hot upturn and
becomes a bow). With RZ 300 um instead of 600 um as well (less of the loop's gain left above
the shunt's zero: the crossing fell from 469 to 267 kHz at slow; on the schematic 1200 um
gave 9 to 25 deg and 2400 um -27 deg, unstable), the same extracted benches met every
row they hold, 2026-12-25: amplifier loop 62.0 / 64.1 / 67.9 deg (tt / slow / fast), tc
42.2 / 37.5 / 44.2 ppm/C, line at fast 0.60 %/V, PSRR at 1 kHz at least 55.05 dB, start-up
39.8 us at worst, from the zero state 107.1 us at worst, input-range margin 137.8 mV at
slow; DRC clean, LVS match. That pair of changes is the next candidate for the drawn core; it
was not adopted in this round because every record of the circuit (the signoff run, the
crossings, the datasheet's curves and scratch runs) would have to be made again, and the
model bench was not run on it (the trim, branch and power benches ran with the loads alone, RZ
unchanged: every row they hold met, branch 110.7 nA, power 2.20 uW).
