# Gotref: review table

The project's answer to each finding of the plan's design review (Gotref design review,
R1-R9). Figures are from the schematic, from `signoff run signoff/gotref.toml` on
2026-12-25 unless a single-block run is named; corners tt (tt, 1.0 V, 27 °C), slow (ss,
0.9 V, -40 °C), fast (ff, 1.32 V, 125 °C).

| # | finding | answer in the design | run and figure | state |
|---|---|---|---|---|
| R1 | curvature current changes sign | curvature pair MN_K (1 unit at I_C) and MN_C2 (8 units at I_P), 2u/2u each; r = V_GS(MN_K) - V_GS(MN_C2) = n·V_T·ln(8·I_C/I_P); c > 0 as a PMOS copy (icv) of the vgn line into the string | r 61.6, 66.8, 63.1 mV at -40, 27, 125 °C at tt; 65.3, 73.0, 74.1 mV at ss, 0.9 V (schematic op): one sign; branch bench icv 111.6 nA tt, 157.4 slow, 66.8 fast; tc bench at tt: S-shape, 93.1 ppm/°C (doc/vref_tt.png) | sign held; the R3 branch misses 100 nA at fast (pending) |
| R2 | masters plain, copies composite | every gate-line master (PTAT pair, vg, vgc masters) and every copy is the same composite unit (4u/2u under 16u/0.5u ng=4); the vgn line's output device is such a copy | line bench: 0.65 %/V tt, 0.50 slow, 5.13 fast | open at fast (pending: the PTAT pair's output conductance at ff, 125 °C) |
| R3 | PTAT pair in one well gives V_T·lnK | MP1, MP2 in one n-well at vdd, R1 under MP2's source | I_P 154 nA at tt, 27 °C (schematic op): ΔV_SG = I_P·R1 = 61.8 mV against V_T·ln8 = 53.8 mV (R1 400 kΩ at tt) and n·V_T·ln8 = 73 mV; the pair is bulk-referenced, with 16 % from body and short-channel terms | answered |
| R4 | trim reach off-centre | 400 mV at code 13, taps 348 + 4·k mV at nominal | trim bench: tap 13 at 402.85 mV at tt; codes chosen 12 (tt), 4 (slow), 21 (fast), 8-16 over 30 mismatch samples; never 0 or 31; trimmed_accuracy worst 0.525 % | answered (mismatch understated: pending mismatch_devices) |
| R5 | logic slack has no path to time | not built | none | open (pending logic_flow) |
| R6 | 100 nA floor with no margin | PTAT-fed branches one unit (155 nA at tt), tail two units, P copy 1.333 units | branch bench min: 111.6 nA tt, 111.4 slow, 66.8 fast (I_C branches 93-96 nA at fast); power bench 2.43 µW at tt | open at fast (pending) |
| R7 | trim switch tree leaks into the string | one-hot, one NMOS switch in the path (0.3u/0.5u), decoder active high; a PMOS switch does not turn on at slow (design note) | single-switch operating points: R_on 2.45 MΩ at the highest slow tap (0.52 V), 4.9 µs into 2 pF; gate current 103 pA at fast into a tap about 0.7 MΩ above vss, 0.07 mV; trim bench transient agrees with the taps within 1 mV at all corners | answered |
| R8 | amplifier input window closed | PTAT loads put dp, dn at 0.077 V at slow, 0.10 V at tt; simple long-L tail copy | icmr bench margin: 80.2 mV tt, 78.7 slow, 84.9 fast; the crossings (ss, 125 °C, 0.9 V; ff, 125 °C, 0.9 V) not run | answered at the corners; crossings open (pending) |
| R9 | PSRR can't come from loop gain alone | vg held by a vdd-referenced diode master (M7) in the amplifier's output stage; vgc by its composite diode master | psrr bench: 43.7 dB tt, 42.9 slow, 34.2 fast | open at fast (pending) |

Left to the block designers by the review: the stability of the local loops in ctat is
shown by the loop bench, which breaks the R2 and R3 loops (pm_r2_deg 65.2 tt, 58.1 slow,
72.7 fast; pm_r3_deg 78.9, 77.7, 91.3); the start-up's sense threshold against
zero-state leakage at fast-hot is not yet run as its own case (pending crossings).

## Changes against the plan of record

The plan (Gotref architecture, §2) asks that a change of port, budget or principle be
made there first; these were made in the design and are listed here for it:

- gotref_mirror ports: `vdd vss vg vgc vgn ip ic ib isense isp isc icv x r`. The summed
  copies have their own ports (isp, isc, icv; second review, case 2) in place of isum;
  the copy that closes the R2 loop (x) and the vgn line's output device (r) sit in the
  mirror, so that the loop bench can break both V->I loops on a net between two cells.
- gotref_ctat ports: `vdd vss ip ic vgc vgn x r`; the curvature pair is MN_K and MN_C2
  (2u/2u, 1 : 8), with MN_C2 beside MN_C (0.13 um, which sets I_C) rather than MN_C
  itself, and a cascode MNCC on MN_C2 (line sensitivity, design note).
- gotref_rdac ports: `vdd vss isum icv tap0 .. tap31 vref`; icv enters below the taps;
  the tap switches are NMOS and the decoder's outputs active high (a PMOS switch does
  not turn on at the slow corner, against R7's assumption).
- gotref_core ports: `vdd vss isum icv`.
- The amplifier's tail is two copies of vg (no vgc share); its Miller capacitor has a
  nulling resistor RZ.
- Current budget: 2.43 µA at tt, 27 °C against the plan's 2.0 µA; the summed copies
  alone take 0.59 µA to keep each above 100 nA.
