# Gotref: review table

The project's answer to each finding of the Gotref design review: the plan's (R1-R9) and
the first landing's (R10-R16). Unless a run is named, figures come from `signoff run
signoff/gotref.toml` on 2026-12-25, with the drawn core gotref_vcore extracted and the
start-up, output string and trim logic schematic; corners tt (tt, 1.0 V, 27 °C), slow (ss,
0.9 V, -40 °C, wcs), fast (ff, 1.32 V, 125 °C, bcs). "Scratch" runs are ngspice runs of the
schematic netlists outside signoff, named in the design notes they support.

| # | finding | answer in the design | run and figure | state |
|---|---|---|---|---|
| R1 | curvature current changes sign | curvature pair 1 : 8 (MN_K one 2u/2u unit at I_P, MN_C2 eight units at I_C): r = n·V_T·ln(8·I_P/I_C) keeps one sign; it no longer needs a current of its own (R11) | r 37-107 mV over -40 to 125 °C at tt, slow and fast (scratch dc sweeps, design note "The curvature copy did no useful work"); branch bench min 110.7 nA (slow), every feed of the pair ≥ 100 nA | answered |
| R2 | masters plain, copies composite | every gate-line master (PTAT pair, vg master M7, vgc master MC) and every copy is the same composite unit (4u/2u under 16u/0.5u ng=4) | line bench: 0.37 %/V tt, 0.28 slow, 1.33 fast | answered |
| R3 | PTAT pair in one well gives V_T·lnK | MP1, MP2 in one n-well at vdd, R1 under MP2's source | I_P·R1 / V_T = 2.42-2.46 from -40 to 125 °C at tt and ff (scratch dc sweeps), against ln8 = 2.08: bulk-referenced, with body and short-channel terms | answered |
| R4 | trim reach off-centre | taps 344 + 4·k mV, 400 mV at code 14, where the codes chosen at the process and passive crossings are centred (R13) | trim bench: codes 14 tt, 4 slow, 26 fast; 9-22 over 30 mismatch samples; 2, 4, 26, 29 at the four crossings of R13; never 0 or 31 | answered |
| R5 | logic slack has no path to time | not built | none | open (pending: logic rows) |
| R6 | 100 nA floor with no margin | every branch at one unit or more of the line that feeds it; the curvature line and its two copies removed (R11), so the current they took (0.4 µA) is back in the budget | branch bench min 123.5 nA tt, 110.7 slow, 138.9 fast; power bench 2.19 µW at tt | answered |
| R7 | trim switch tree leaks into the string | one-hot, one NMOS switch in the path (0.3u/0.5u), decoder active high; a PMOS switch does not turn on at slow (design note) | single-switch operating points of the first cut: R_on 2.45 MΩ at the highest slow tap, 4.9 µs into 2 pF; gate current 103 pA at fast, 0.07 mV; trim bench transient agrees with the taps within 1 mV at every corner | answered |
| R8 | amplifier input window closed | PTAT loads put dp, dn at 0.077 V at slow, 0.10 V at tt; simple long-L tail copy | icmr bench margin 80.2 mV tt, 78.7 slow, 74.3 fast; 50.6 mV at the worst crossing (ff -40 °C 1.32 V, wcs; `make crossings`) | answered |
| R9 | PSRR can't come from loop gain alone | vg held by a vdd-referenced diode master (M7); the amplifier compensated by a shunt C1 + RZ at o1 instead of a Miller capacitor to vg, which coupled the supply into o1 (design note "PSRR lost through the Miller capacitor") | psrr bench: 55.3 dB tt, 54.1 slow, 46.1 fast | answered |
| R10 | the PTAT pair's 1 : 8 drains leak unequally when hot | eight dummy composite units on dp (XA 4u/20u off, XB on vg): seven give dp MP2's extra drains and inner nodes, the eighth stands for MP2's sources at s2; the start-up's kick devices on dp have an equal always-off twin on dn; every matched group drawn unit by unit | isp against its own trend at 125 °C: +8.8/+8.1/+11.2 % with no dummy, -0.3/-0.5/+0.7 % with seven (tt/ss/ff, scratch dc sweeps); I_P from 0.9 to 1.32 V at ff 125 °C: +4.0 % none, +0.96 % seven, +0.45 % eight; line bench fast 1.33 %/V (was 5.13); branch bench fast 138.9 nA (was 66.8) | answered; the eighth dummy over-balances above 100 °C at tt and slow (Vref falls 4-7 mV from 100 to 125 °C), which costs the tc stretch row |
| R11 | the curvature correction did not work | pair swapped so its T·lnT term is convex (+3.7 to +5.8 k/q fitted to r), fed into the CTAT current as the reference paper does (MN_C's source at 3/4 of r), with a flipped-follower sink MS; R3, the vgn line and its copies removed | ablation in the design note: without the term the bow returns, the cold end 2.3-2.9 mV lower at every corner (scratch dc sweeps, weights refitted); tc bench curves at three corners in doc/vref_tt.png | partly: the term works and its sign is right, but its size is short of the bow and the curves are a bow with a hot fall, not an S |
| R12 | balance fitted at tt only | isp : isc = 1 : 1.5 units and the fraction of r (0.75) chosen on tt, slow and fast at once (least worst-corner box TC; scratch fits of the copies' currents) | tc bench, extracted core: 112.8 ppm/°C tt, 109.2 slow, 80.4 fast (≤ 150); the spread between corners: 32 ppm/°C | answered; tc_stretch (80) missed at tt and slow |
| R13 | trim range does not cover process plus passives | the spread is the threshold's (longer MN_C narrows it by 15 % and costs TC at the corners); 400 mV moved to code 14, where the crossings' codes are centred | trim bench at 27 °C, 1.0 V: code 2 (ss, bcs; tap 14 at 455.8 mV), 4 (ss, wcs; 446.7), 26 (ff, bcs; 357.6), 29 (ff, wcs; 348.5): rows met; untrimmed 3σ of the mismatch run 30.5 mV; design note "The untrimmed Vref moves too far with process" with three attempts | rows met at their ends; the plan's budget (process and passives ≤ 22 mV) not met: +56/-52 mV |
| R14 | zero-current state stable once the supply is up | a bleeder MB (0.15u/480u NMOS, gate at vdd) empties the sense node whenever the sense copy is absent; the kick also pulls dp down (MDA, MDB) so that the amplifier takes over, and CS 40 x 40 µm makes the kick outlast o1's charge | startup bench zero state: 88.3 µs tt, 123.3 slow, 29.2 fast; ramps 31.7 / 61.0 / 14.4 µs (10 µs), 0 (1 ms); bleeder 18-69 nA once up (single-device operating points); design note "The start-up did not fire from the zero state" | answered |
| R15 | the startup bench couldn't fail for a dead start-up | the zero state is a case of the startup bench and a row (startup_zero) | the tt zero-state deck with the bleeder MB removed by hand (scratch) ends at 0.80 mV: the case fails; the planted fault is the next round's | bench answered; fault open (pending: faults) |
| R16 | R2 loop misses 55° at a passive crossing | Cd 60 x 60 µm and MH1 0.3u/40u kept; the curvature path no longer loads the loop | loop bench, extracted core: R2 loop 65.4° slow (worst of the corners); 62.4° at ss -40 °C 0.9 V with bcs passives, the worst of the eight crossings (`make crossings`, doc/crossings.md) | answered |

## Changes against the plan of record

The plan (Gotref architecture, §2) asks that a change of port, budget or principle be
made there first; these were made in the design and are listed here for it:

- gotref_vcore ports: `vdd vddp vdda vddc vss vg vga x xm ip ipm ik ikm c2 c2m ms ib ibm
  isense isp isc dp dn`: the loop nets (vg, x, and the follower loop c2/ms) and the feeds
  (ip, ik, c2, ib) as pairs, each cell's supply apart, and dp, dn for the start-up.
- gotref_ctat ports: `vdd vss ip ik vgc c2 x ms`; the curvature pair is MN_K (at I_P) and
  MN_C2 (at I_C), MN_C's source sits on a divider of r, a sink MS replaces R3 and its loop.
- gotref_mirror ports: `vdd vss vg vgc ip ik c2 ib isense isp isc x`; no vgn line, no r or
  icv copy; isp one unit of vg, isc 1.5 units of vgc.
- gotref_rdac ports: `vdd vss isum tap0 .. tap31 vref`; 400 mV at code 14 (taps 344-468 mV).
- gotref_startup ports: `vdd vss vg isense dp dn`; it draws a bleeder current once up.
- gotref_core ports: `vdd vss isum`.
- The amplifier is compensated by a shunt C1 (64 x 64 µm) with RZ at o1, not a Miller
  capacitor.
- Current budget: 2.19 µA at tt, 27 °C against the plan's 2.0 µA.
