# The trim's reach missed the process crossings

**Symptom.** The taps are fixed ratios of tap 14, so a part trims into 0.75 % only if its
Vref at code 14 lies between 339.3 mV (code 31 lifts it to 397.0 mV) and 468.6 mV (code 0
brings it to 403.0 mV). At ff with wcs passives (27 °C, 1.0 V, 30 mismatch samples, drawn
blocks extracted; `signoff sim` of the trim bench, 2026-12-26 16:32) the code-14 Vref
spread 331.1 to 354.6 mV (mean 344.8, 3 sigma 17.6): mean - 3 sigma fell 12.2 mV below the
reach, and 4 of the 30 samples ended at code 31 outside 0.75 % (1.14 to 3.17 %). At ss with
bcs passives the same run gave a mean of 453.9 mV (3 sigma 19.2), its mean + 3 sigma 4.6 mV
above the reach. No row compared the spread with the reach: the mismatch rows ran at tt,
ss with wcs and ff with bcs only, the crossings row judged the nominal code alone, and the
spread rows are reported without a bound.

**Cause.** Process and passives alone moved the code-14 Vref by about 110 mV between ss
with bcs and ff with wcs, and mismatch adds 15 to 19 mV of 3 sigma at each end: about
140 mV against the 129.3 mV that codes 0 and 31 reach. Most of it is MN_C's threshold: at
zero TC a threshold shift d moves Vref by Vref d / V_G0 (V_G0 MN_C's V_GS extrapolated to
0 K), whatever the weights (design note "The trim budget: process and mismatch against the
124 mV range"). At 0.5u/0.13u, d / V_G0 was +11.9 % at ss and -10.3 % at ff.

**Rows.** trimmed_accuracy_crossings (each of 30 samples within 0.75 % at its own best code)
and trim_reach_foot / trim_reach_top at ss and ff, each with bcs and wcs passives. The
trim bench prints each sample's room inside the reach (reach_foot_mv, reach_top_mv); mean
- 3 sigma of a room at or above 0 is sigma / mean at or below 1/3, which signoff's
statistic judges. On the circuit before the fix: trim_reach_foot 1.077 at ff with wcs,
trim_reach_top 0.437 at ss with bcs (the 30 samples' prints of that run).

**Device choice.** Single NMOS, diode-connected, 25.6 nA (one of MN_C's eight units at
I_P), -40 to 125 °C (scratch dc sweeps, the kit's mos_tt, mos_ss, mos_ff):

| unit | V_GS 27 °C | V_G0 | d / V_G0 ss, ff | slope ss / ff against tt |
|---|---|---|---|---|
| 0.5u/0.13u (before) | 320 mV | 612 mV | +11.9 / -10.3 % | 0.960 / 1.007 |
| 1u/8u | 188 | 428 | +8.7 / -8.5 % | 1.008 / 0.973 |
| 1u/24u | 216 | 415 | +7.6 / -7.6 % | 1.003 / 0.988 |
| 2u/8u | 160 | 417 | +8.1 / -7.8 % | 1.020 / 0.954 |
| 2u/16u | 173 | 410 | +7.3 / -7.1 % | 1.014 / 0.969 |

On the circuit (schematic of every cell, scratch; R2 scaled to keep I_C; two tc bench
runs for each size, and since Vref is linear in the two copies' weights, the weights solved
from them for the least worst box TC of tt, slow and fast, with V14 at 400 mV at tt), the
predicted code-14 Vref from ss with bcs to ff with wcs and the worst TC:

| MN_C units | ss bcs - ff wcs | worst of tt, slow, fast | ff wcs crossings |
|---|---|---|---|
| 0.5u/0.13u (before) | 110.7 mV | 54.9 ppm/°C | 85.7 / 91.3 |
| 1u/8u | 94.2 | 61.4 | 67.1 / 74.9 |
| 1u/16u | 90.6 | 60.7 | 74.2 / 81.4 |
| 1u/24u | 88.0 | 59.5 | 75.4 / 81.3 |
| 2u/16u | 82.2 | 59.1 | 72.1 / 79.8 |
| 2u/8u | 85.4 | 56.3 | 58.4 / 65.9 |

The circuit gains less than the device table promises (the curvature pair's r and the
passives also move with process). 1u/8u narrowed the spread but left 0.4 mV of room at
ss with bcs over 30 samples (schematic trim bench). 2u/8u gave nearly the least spread with
the best TC; the tc bench then put its worst corner at 60.5 ppm/°C (fast) once fitted.

**First attempt (left out).** MN_C eight units 2u/8u; R2 1985 um (I_C 157 nA at tt, 4 %
below before); the copies into the string 1.14 units of I_P and 1.22 units of I_C. A lower
V_G0 wants a larger PTAT share, which would have raised the supply current (the power
bench read 2.498 uW at fast, 27 °C, 1.0 V, schematic; the row is judged at tt), so the
string's unit segment is 1.1 times longer (18.155 um) and both copies 1/1.1 of their fit. Every row of signoff/gotref.toml held
(`signoff run` in the work tree, 2026-12-26 17:16 to 17:36, drawn blocks extracted): the
new rows with the ff/wcs foot 7.4 mV and the ss/bcs top 11.4 mV inside the reach. But
`make crossings` (17:22 to 17:57) put the sink MS at 74.2 nA at ff, -40 °C, 1.32 V with wcs
passives, against the listed 82.6 nA: worse by 10.2 %, past the tenth that a listed miss
may lose. Cause: I_C fell 4 % with R2, and MS carries 1.5 I_C less what the divider returns
(113.7 nA of I_C there, 118.2 before).

**Second attempt (left out).** As the first, with R2 1800 um (I_C 172 nA at tt,
schematic) and the copies refitted (1.15 units of I_P, 1.10 of I_C): MS 92.9 nA at the
ff/wcs crossings (schematic). But `signoff run` (18:01 to 18:23) failed the loop bench at
slow: the follower loop of ctat (c2 to MS) had its gain below 1 at the lowest frequency.
Cause: MS (0.5u/16u) carried 10 % more and its V_GS put c2 at 0.819 V under a 0.9 V supply,
so the c2 copy had 0.08 V of V_SD and lost its output resistance (the same mechanism as the
listed loop_fvf miss at ss, -40 °C, 0.9 V with bcs passives). Scratch loop benches at slow
on the schematic: R2 1864 and 1900 um fail the same way, 1934 um passes; so a larger I_C
through the 0.5u/16u MS has no room at slow.

**Third attempt (kept).** As the second, with MS 1u/16u: c2 at slow falls to 0.608 V
(0.29 V of V_SD on the c2 copy); the copies refitted to 1.16 units of I_P (XA 9.3u/4u) and
1.11 units of I_C (XA 8.85u/4u), b/a = 0.952. Schematic (scratch, signoff sim of the loop
and branch benches): the follower loop 92.4° at slow and 93.5° at ss, -40 °C, 0.9 V with
bcs passives (the listed crossing where it had no crossing), MS 95.7 nA at ff, -40 °C,
1.32 V with wcs passives; tc 21.2 / 60.2 / 57.5 ppm/°C at tt / slow / fast, 71.3 and 61.9
at the ff/wcs crossings. R2 at 1800 um is 36 segments of 50 um, which keeps the core
inside 200 x 200 um (1864 um drew 51.8 um segments and a core 200.8 um tall). The 16 um2
gate of each MN_C unit also takes MN_C's mismatch term away. Core and string redrawn (core
196.5 x 199.7 um, string 126.6 x 66.2 um, macro 255.2 x 293.7 um); the string's tie, switch
row, RF and gate bus now stand at heights taken from the unit's length (a tie at a fixed
height met the longer segments' heads: DRC).

The third attempt's first extracted run (`signoff run`, 18:33 to 18:55) met every row, but
with the ff/wcs foot 2.7 mV and the ss/bcs top 11.5 mV inside the reach; both copies were
then scaled by 1.009 together (1.17 units of I_P, XA 9.38u/4u; 1.12 of I_C, XA 8.93u/4u),
which moves the untrimmed Vref up by 0.9 % and changes no current of the core.

**Result** (`signoff run` of each configuration in the work tree, 2026-12-26 18:59 to
19:23, drawn blocks extracted; run R of the datasheet):

| process, passives | code-14 Vref, mean ± 3 sigma | room at the near end | sigma / mean of that room |
|---|---|---|---|
| ss, bcs | 446.1 ± 15.0 mV | 7.5 mV below 468.6 | 0.222 (top) |
| ss, wcs | 430.8 ± 15.2 | 22.7 below | 0.133 |
| ff, bcs | 375.5 ± 14.7 | 21.5 above 339.3 | 0.136 (foot) |
| ff, wcs | 361.1 ± 14.8 | 6.9 above | 0.227 |
| tt | 402.3 ± 14.9 | | |

Every one of the 120 samples at the crossings trims into 0.75 % (worst 0.549 %, ss with
bcs, sample 28, code 4). Every row that held before holds: tc 18.5 / 56.4 / 63.1 ppm/°C at
tt / slow / fast (49.6 / 36.8 / 49.8 before; the stretch 80 met), model_agreement 0.436 /
0.368 / 0.561 mV (0.260 / 0.214 / 0.398), power 2.336 uW (2.297), startup_zero 194.2 us at
slow (193.3), the follower loop 92.7° at slow, the least branch 110.6 nA (slow) and MS
136.2 nA at fast (109.4). The 3 sigma at tt is 14.9 mV (18.4 before): the first attempt,
with the 0.5u/16u MS, gave 12.4 mV, not traced further. The slow curve now falls and the
fast one rises with temperature: MN_C's slope at ss and ff against tt (1.020 and 0.954 for
2u/8u, 0.960 and 1.007 for 0.5u/0.13u) tilts them opposite ways.

At the crossings (`make crossings`, 18:59 to 19:39, run T): MS carries 95.2 nA at ff with
wcs passives (82.6 before; still under 100 nA and on the pending list), the follower loop
crosses at all eight (88.9° the least; the listed miss at ss, -40 °C, 0.9 V with bcs is
gone), tc is 66.1 ppm/°C at most (85.2 before; the listed stretch miss is gone), and the
zero-state start-up takes 195.8 us at ss, 125 °C, 0.9 V with wcs, the slowest.
