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

**Side finding, not adopted.** The amplifier's offset (dn - dp) grows when hot: -0.2 mV
at ff, -40 C, -1.7 mV at ff, 125 C (scratch sweep), because M3, M4 and the input pair run
at 4 to 5 V_T of V_DS there (n1 0.157 V, ib - n1 0.175 V at ff, 125 C, 1.32 V). Raising
the input common mode (RLP, RLN 2200 um) and M3, M4, M6 to 1u/16u cut it to -0.40 mV, but
the box moved by less than 2 ppm/C (44 / 37 / 44 against 46 / 45 / 45): it is left as it
is, since it would redraw the amplifier and add 1900 um of resistor to the core.
