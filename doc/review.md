# Gotref: review table

The project's answer to each finding of the Gotref design review: the plan's (R1-R9), the
first landing's (R10-R16) the signed-off circuit's (R17-R23, below the first table) and the macro drawn whole with its plan (R24-R35, open). Unless a run is named, figures come from `signoff run
signoff/gotref.toml` on 2026-12-25, with the drawn core gotref_vcore extracted and the
start-up, output string and trim logic schematic; corners tt (tt, 1.0 V, 27 °C), slow (ss,
0.9 V, -40 °C, wcs), fast (ff, 1.32 V, 125 °C, bcs). "Scratch" runs are ngspice runs of the
schematic netlists outside signoff, named in the design notes they support.

| # | finding | answer in the design | run and figure | state |
|---|---|---|---|---|
| R1 | curvature current changes sign | curvature pair 1 : 8 (MN_K one 2u/2u unit at I_P, MN_C2 eight units at I_C): r = n·V_T·ln(8·I_P/I_C) keeps one sign; it no longer needs a current of its own (R11) | r 37-107 mV over -40 to 125 °C at tt, slow and fast (scratch dc sweeps, design note "The curvature copy did no useful work"); branch bench min 110.7 nA (slow), every feed of the pair ≥ 100 nA | answered |
| R2 | masters plain, copies composite | every gate-line master (PTAT pair, vg master M7, vgc master MC) and every copy is the same composite unit (4u/2u under 16u/0.5u ng=4) | line bench: 0.33 %/V tt, 0.28 slow, 1.01 fast | answered |
| R3 | PTAT pair in one well gives V_T·lnK | MP1, MP2 in one n-well at vdd, R1 under MP2's source | I_P·R1 / V_T = 2.42-2.46 from -40 to 125 °C at tt and ff (scratch dc sweeps), against ln8 = 2.08: bulk-referenced, with body and short-channel terms | answered |
| R4 | trim reach off-centre | taps 344 + 4·k mV, 400 mV at code 14, where the codes chosen at the process and passive crossings are centred (R13) | trim bench: codes 15 tt (the extracted core reads 397.9 mV at code 14; the schematic 400.1), 4 slow, 26 fast; 11-21 over 30 mismatch samples; 2, 3, 26, 29 at the four crossings of R13; never 0 or 31 | answered |
| R5 | logic slack has no path to time | flow/gotref_trim_flow.sh runs the decoder through the kit's stock OpenROAD flow with a virtual clock (10 ns) on the pin-to-tap paths, 2 ns input and output delays, 10 fF on each tap, CORNERS = slow fast with their Liberty and a 5 % derate (flow/gotref_trim.sdc); the logic bench checks all 32 codes on the RTL and the gate level around the model, and a reset test counts unknown taps | flow bench: 0 routing violations, worst slack 4.157 ns slow, 4.062 ns fast (hold); logic bench: 0 failing codes of 64, 0 unknown taps of 1024 | answered; the Liberty starts at 1.08 V, so the function at 0.9 V rests on the trim bench's transistors (datasheet §10) |
| R6 | 100 nA floor with no margin | every branch at one unit or more of the line that feeds it; the curvature line and its two copies removed (R11), so the current they took (0.4 µA) is back in the budget | branch bench min 123.5 nA tt, 110.7 slow, 138.7 fast; power bench 2.20 µW at tt | answered |
| R7 | trim switch tree leaks into the string | one-hot, one NMOS switch in the path (0.3u/0.5u), decoder active high; a PMOS switch does not turn on at slow (design note) | single-switch operating points of the first cut: R_on 2.45 MΩ at the highest slow tap, 4.9 µs into 2 pF; gate current 103 pA at fast, 0.07 mV; trim bench transient agrees with the taps within 1 mV at every corner | answered |
| R8 | amplifier input window closed | PTAT loads put dp, dn at 0.077 V at slow, 0.10 V at tt; simple long-L tail copy | icmr bench margin 80.1 mV tt, 78.7 slow, 75.0 fast; 50.6 mV at the worst crossing (ff -40 °C 1.32 V, wcs; `make crossings`) | answered |
| R9 | PSRR can't come from loop gain alone | vg held by a vdd-referenced diode master (M7); the amplifier compensated by a shunt C1 + RZ at o1 instead of a Miller capacitor to vg, which coupled the supply into o1 (design note "PSRR lost through the Miller capacitor") | psrr bench: 56.1 dB tt, 54.2 slow, 56.1 fast | answered |
| R10 | the PTAT pair's 1 : 8 drains leak unequally when hot | eight dummy units on dp, each an XA 4u/20u from vdd to p1 and an XB as MP2's from p1 to dp, both off with the gate at vdd: their drains sit at dp's bias as MP2's at dn's, and their inner junctions at p1's, beside MP1's (composite dummies with their own inner node on vg put that node at a drain's bias and over-balanced); the start-up's kick devices on dp have an equal always-off twin on dn; every matched group drawn unit by unit | junction leak into dp and p1 against dn, p2 and s2 at 125 °C: 15.10 / 14.97 nA tt, 21.34 / 20.68 ff 1.32 V, 12.63 / 12.69 ss 0.9 V (18.40 / 14.98 at tt with the composite dummies; PSP junction currents, scratch op); isp against its own trend at 125 °C: -0.2 / -0.2 / -0.8 % tt / ss / ff (+8.8 / +8.1 / +11.2 % with no dummy, -2.4 / -2.5 / -1.5 % with the composite ones; scratch dc sweeps); line bench fast 1.01 %/V (was 5.13); branch bench fast 138.7 nA (was 66.8) | answered |
| R11 | the curvature correction did not work | pair swapped so its T·lnT term is convex (+3.7 to +5.8 k/q fitted to r), fed into the CTAT current as the reference paper does (MN_C's source at 3/4 of r), with a flipped-follower sink MS; R3, the vgn line and its copies removed | ablation in the design note "The curvature copy did no useful work": without the term the bow returns, the cold end 0.7-1.7 mV lower and the box 50-54 against 43-51 ppm/°C at the three corners (scratch dc sweeps, weights refitted); tc bench curves at three corners in doc/vref_tt.png (`make tc-plot`) | partly: the term works and its sign is right, but its size is short of the bow, so the curves are a bow of 2-3 mV, not an S; six attempts to enlarge it are in the design note "Vref(T) is a bow, not an S": per corner an S is reached (8.6 / 14.8 / 13.5 ppm/°C at tt / slow / fast with twice the present share of r and the amplifier's hot offset removed), but on one set of weights the threshold and passive spread of the linear TC tilts the curves (36.9 / 47.5 / 52.3), and a trim that also sets the TC (S at all three, 19.9 / 21.5 / 38.8) gives 79-97 ppm/°C at the passive crossings; scratch sweeps of the schematic |
| R12 | balance fitted at tt only | isp : isc = 1 : 1.57 units and the fraction of r (0.75) chosen on tt, slow and fast at once (least worst-corner box TC of the tc curves at code 14; scratch dc sweeps), refitted once the pair's junctions were balanced | tc bench, extracted core (`make signoff`, 18:00 UTC): 40.2 ppm/°C tt, 39.5 slow, 58.5 fast (≤ 150; stretch 80 met at all three) | answered |
| R13 | trim range does not cover process plus passives | the spread is the threshold's (longer MN_C narrows it by 15 % and costs TC at the corners); 400 mV moved to code 14, where the crossings' codes are centred | trim bench at 27 °C, 1.0 V: code 2 (ss, bcs; tap 14 at 456.6 mV), 3 (ss, wcs; 447.5), 26 (ff, bcs; 356.5), 29 (ff, wcs; 347.4), against 397.9 mV at tt: rows met; untrimmed 3σ of the mismatch run 29.4 mV; design note "The untrimmed Vref moves too far with process" with three attempts | rows met at their ends; the plan's budget (process and passives ≤ 22 mV) not met: +59/-51 mV |
| R14 | zero-current state stable once the supply is up | a bleeder MB (0.15u/480u NMOS, gate at vdd) empties the sense node whenever the sense copy is absent; the kick also pulls dp down (MDA, MDB) so that the amplifier takes over, and CS 40 x 40 µm makes the kick outlast o1's charge | startup bench zero state: 87.2 µs tt, 121.4 slow, 27.8 fast; ramps 31.7 / 57.6 / 13.9 µs (10 µs), 0 (1 ms); bleeder 18-69 nA once up (single-device operating points); design note "The start-up did not fire from the zero state" | answered |
| R15 | the startup bench couldn't fail for a dead start-up | the zero state is a case of the startup bench and a row (startup_zero) | the planted fault startup_pulldown_open (MS's drain left unconnected) is caught by startup_zero: 600 µs, the record's length, at tt and slow; a zero state that never starts now gives that failing figure instead of stopping the bench | answered |
| R16 | R2 loop misses 55° at a passive crossing | Cd 60 x 60 µm and MH1 0.3u/40u kept; the curvature path no longer loads the loop | loop bench, extracted core: R2 loop 65.4° slow (worst of the corners); 62.4° at ss -40 °C 0.9 V with bcs passives, the worst of the eight crossings (`make crossings`, doc/crossings.md) | answered |

## Review of the signed-off circuit (R17-R23)

Figures from `signoff run signoff/gotref.toml` on 2026-12-26 (CI's command, `make test`,
on a clean clone; its table: build/signoff/gotref/spec/table.md), with gotref_vcore
extracted from its redrawn layout and the start-up, output string and trim logic
schematic; corners as above. Design notes named give the attempts and scratch runs. Where
a row names the CI run of 2026-12-26 06:32 (`bash .ci/run` on a clean clone), every block
was drawn: the core, the start-up and the string extracted, the trim logic routed.

| # | finding | answer in the design | run and figure | state |
|---|---|---|---|---|
| R17 | the start-up draws current once the reference is up | three designs tried (design note "The start-up drew tens of nA once the reference was up"): a longer bleeder (zero state 544.5 µs); a flag on x with a new port (the zero state's operating point failed at slow); a flag on a small vg copy pulled down by the gate current of a 0.45 µm² NMOS, with a kick of its own length (CT, MT2), which drew 0.7 / 0.13 / 7.4 nA but did not start after 2 ms off at tt with the 1 ms ramp once the core was redrawn (Vref 13.2 mV at the end of the record). A start-up that can fail is worse than one that draws: the bleeder cell stays | branch bench, new figure startup_idle_na (the start-up's supply pin plus its sense copy, -40 to 125 °C on the running state): 50.2 / 31.4 / 228.4 nA at tt / slow / fast; every start-up row met (startup_zero 132.7 / 171.3 / 74.7 µs); with the start-up drawn and its bleeder as twelve 0.15u/40u in series (CI run of 2026-12-26 06:32): 50.4 / 29.3 / 161.5 nA, startup_zero 134.8 / 193.3 / 74.4 µs | open: row startup_once_up (≤ 20 nA) on the pending list as unmet after three recorded attempts, with its best figure |
| R18 | the fast corner's TC is the amplifier's hot offset | loads RLP, RLN 2200 µm and RZ 300 µm adopted; the offset mended at its cause, the first stage's low drain voltages when hot: M3, M4, M6 1u/16u (was 2u/8u) lift n1 to eight V_T and more (design note "The amplifier's offset grew when hot and turned the fast curve up"); C1 74 µm keeps the loop's margin with the larger units on vg | dn - dp at fast, 115 °C: -0.33 mV (was -1.12; scratch sweep of the tc deck); tc 39.5 / 27.9 / 41.6 ppm/°C (tt / slow / fast; was 40.2 / 39.5 / 58.5); amplifier loop 71.0 / 73.9 / 72.1 °, R2 loop 72.1 / 67.0 / 80.4 °, follower 97.8 / 106.5 / 103.5 ° | answered with the string schematic: tc ≤ 45 ppm/°C at every corner; with the string drawn from its unit segment, 49.6 / 36.8 / 49.8 ppm/°C (CI run of 2026-12-26 06:32): the segments' contact heads lower the string's TC (design note "The drawn string's contact heads tilted Vref(T)"), so fast is again past 45, within the row (150) and the stretch (80); the core's balance is to be retuned for the drawn string |
| R19 | the routed trim block is not the one simulated | `make logic` runs the stock flow once in the build (build/logic/flow), filling with the kit's sg13g2_fill cells only; every bench simulates the transistors of its 6_final.v (flow/spice_pins.py; the fillers' .subckt holds no device), the logic bench checks 6_final.v beside the RTL and Yosys's netlist, and the flow bench reads that same run's reports (design note "The routed trim block was not the one simulated"). The fan-out buffers are gone at their cause: the decoder is two predecoders and a NOR plane, so no net drives more than the Liberty's eight gates (45 routed cells, none added by the flow; design note "The flow's fan-out buffers in the trim decoder"). The routed GDS is placed in the macro as it comes from the flow, and the macro's LVS compares it with spice/gotref.spice and the routed netlist | CI run of 2026-12-26 06:32-06:40 (`bash .ci/run`, clean clone): logic_bench 0 failures of 96, logic_reset 0 unknown taps of 1024; route 0 violations, slack 4.297 ns slow, 4.114 ns fast; power 2.297 µW at tt with the routed block; the macro: DRC 0, LVS match (signoff/gotref_macro.toml), and its planted crossed tap pair caught by that LVS; the decoder alone at ff, 1.32 V, 125 °C: 504 nA against 687 nA with the buffers (scratch) | answered |
| R20 | drawing the start-up disarms its planted fault | the start-up is drawn (layout/gotref_startup.py) and every bench simulates its extraction; startup_pulldown_open now patches the start-up's instance in spice/gotref_core.spice, the netlist above the extraction that every bench simulates, leaving the start-up's pull-down on a net of its own | CI run of 2026-12-26 06:32-06:40: caught by startup_zero, 600 µs (the record's length) at tt and slow; at fast the core still starts from its own leakage, 97.5 µs | answered |
| R21 | supply rejection collapses above 10 kHz | path found by probing (design note "PSRR above 10 kHz: the gate lines leave vdd"): the copies' V_SG error, as the vg and vgc masters take their currents from the amplifier and R2 loops, not a capacitance (drain junctions, wiring, the tap switch's gate: 0.1-0.2 dB each); mended at the output: CF (MIM 20 x 20 µm) on isum and RF (3 MΩ of rppd) before vref, a two-pole filter into the 2 pF | psrr bench, new figure psrr_min_db (1 kHz to 1 MHz): 34.4 / 35.1 / 34.7 dB (was 16.7 / 17.8 / 18.2); at 1 kHz 61.3 / 72.0 / 68.5 dB; output resistance about 3.9 MΩ (estimated: the previous 0.88 MΩ plus RF; not measured) | answered at the output; the gate lines' ripple inside the core is left (design note) |
| R22 | the trim range does not cover 3σ plus process | budget first (design note "The trim budget: process and mismatch against the 124 mV range"): the PTAT pair's and the copies' source-side devices 8u/4u (four times the area), the amplifier's load pair 1u/16u; the process part (the threshold of MN_C over its extrapolated V_GS) tried with a longer MN_C and not kept (TC 104 ppm/°C at slow) | rows of our own trimmed_accuracy_slow / _fast, 30 samples each: worst 0.523 / 0.444 % (codes 2-7 / 24-31); at tt 0.489 % (codes 13-19); untrimmed 3σ 18.4 / 19.5 / 17.6 mV (tt / slow / fast; was 29.4 at tt); the output string scaled by 0.99 so that the crossings' codes stay inside 2..29 (2 at ss, bcs; 29 at ff, wcs) | partly: every sample of the three processes trims into 0.75 %, and the 3σ band at ss fits the range (5.7 mV to spare), but at ff its foot (336.4 mV at code 14) falls 2.9 mV short of what code 31 reaches (with every block drawn, CI run of 2026-12-26 06:32: worst 0.524 / 0.445 %, the ff foot at 337.4 mV, 1.9 mV short); the process spread (about ±45 mV) is the threshold's and stays |
| R23 | the sink MS under 100 nA, and unread | MS's source on a port of its own (ms_s) with an ammeter in the branch bench, in min_na; the c2 copy 1.5 units into twelve MN_C2 units, so MS takes half an I_C more; MS stayed 0.5u/16u, 1u/16u now (at 2u/16u MN_C2 ran at four V_T of V_DS when fast and hot and the fast curve fell 3.7 mV above 95 °C) | branch bench ms_na 157.5 / 205.0 / 109.4 nA (tt / slow / fast), min_na 123.2 / 110.6 / 109.4 nA; branches still read only as differences or halves: RDA (a difference by design), RDB (about 105 nA at slow, from node voltages), the PTAT pair's and the tail's halves; at the ff/wcs crossings MS carries 82.6 nA (`make crossings`, on signoff/pending) | answered at the corners; the ff/wcs crossings listed |
| own | the model's built-in values were stale: 1.38 mV off at tt | written from the model bench's tt file by model/defaults.py | model_builtin 0.260 mV, model_builtin_current 0 mV (signoff sim, 15:47) | answered (design note "The model's built-in values were stale") |
| own | trim reach missed ff/wcs, ss/bcs with 3σ | MN_C 2u/8u (threshold moves least for its V_G0), MS 1u/16u | 6.9, 7.5 mV inside; 120 samples within 0.75 % (signoff run, 18:59) | answered (design note "The trim's reach missed the process crossings") |

## Review of the macro drawn whole and its plan (R24-R35)

None of these is worked in the design yet; each stays open. The figures are the review's
own runs, not the project's.

| # | finding | answer in the design | run and figure | state |
|---|---|---|---|---|
| R24 | vref's source resistance (3.7 to 4.2 MΩ) lets a comparator's input current spend the trim budget | none yet | the review: 1 nA out of vref moves it 3.67 to 4.20 mV | open |
| R25 | the supply current when hot is unread and over budget | none yet; the power row reads tt alone | the review: 3.25 µA at ff, 1.32 V, 125 °C | open |
| R26 | no safe code at power-up: the pins low select tap 0 | none yet | the review: 341.7 mV at tt, 304.8 mV at fast with every pin low | open |
| R27 | the LEF can't be connected by a chip's flow (no antenna figures, vdd reached only by its stub) | none yet | the review's reading of layout/gotref.lef | open |
| R28 | the zero-state start-up keeps 3 % margin at slow | none yet; vgc is not kicked | startup_zero at slow 193.3 µs (CI run of 2026-12-26 15:49-16:01) | open |
| R29 | the hot supply row needs a budget by block | none yet | the review: the core alone 2.61 µA at ff, 1.32 V, 125 °C | open |
| R30 | a switch tree in the string would repeat R7 | no tree is drawn; the decoder stays one-hot | | open, for the plan of the hot current |
| R31 | a power-up window of 350 to 450 mV misses at the crossings | no power-up row yet | the review, from doc/crossings.md: 342.5 to 455.7 mV at code 14 | open |
| R32 | with the current output on, nothing shows start-up or stability | the current output is not built (signoff/pending) | | open |
| R33 | iref's window can't hold untrimmed | the current output is not built | | open |
| R34 | TC spreads with mismatch and is judged at the nominal corners only | none yet | the review: at fast 31.4 to 107.0 ppm/°C over 20 samples | open |
| R35 | `make sim` fails on a fresh clone (no layout built), and the plots' import is not installed | none yet | the review's run of `make sim` on a fresh clone | open |

## Changes against the plan of record

The plan (Gotref architecture, §2) asks that a change of port, budget or principle be
made there first; these were made in the design and are listed here for it:

- gotref_vcore ports: `vdd vddp vdda vddc vss vg vga x xm ip ipm ik ikm c2 c2m ms ms_s ib
  ibm isense isp isc dp dn`: the loop nets (vg, x, and the follower loop c2/ms) and the feeds
  (ip, ik, c2, ib) as pairs, each cell's supply apart, dp, dn for the start-up, and ms_s, the
  sink MS's source, so that the branch bench reads it (R23).
- gotref_ctat ports: `vdd vss ip ik vgc c2 x ms ms_s`; the curvature pair is MN_K (at I_P)
  and MN_C2 (twelve units at 1.5 I_C), MN_C's source sits on a divider of r, a sink MS
  replaces R3 and its loop.
- gotref_mirror ports: `vdd vss vg vgc ip ik c2 ib isense isp isc x`; no vgn line, no r or
  icv copy; isp 1.17 units of vg, isc 1.12 units of vgc, the c2 copy 1.5 units; the source-side
  device of each copy (and of the PTAT pair and the vg master) 8u/4u, four times the plan's
  unit (R22).
- gotref_rdac ports: `vdd vss isum tap0 .. tap31 vref`; 400 mV at code 14 (taps 344-468 mV);
  an output filter (CF on isum, RF before vref) against supply ripple above 10 kHz (R21).
- gotref_startup ports: `vdd vss vg isense dp dn`; it draws a bleeder current once up.
- gotref_core ports: `vdd vss isum`.
- The amplifier is compensated by a shunt C1 (74 x 74 µm) with RZ at o1, not a Miller
  capacitor.
- Current budget: 2.30 µA at tt, 27 °C against the plan's 2.0 µA.
