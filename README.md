# Gotref

Gotref is an always-on 400 mV voltage reference hard macro on IHP SG13G2, for the
sleep-state supply monitor and wake logic of an optical-link transceiver (Gotref
specification, §1). It is MOS-only, with every device in weak inversion: a PTAT current
from a ratioed PMOS pair over R1, and a CTAT current from the gate-source voltage of a
weak-inversion NMOS (MN_C) over R2. The curvature term follows the MOS-only
curvature-compensated reference paper (§2.1): a ratioed NMOS pair, one unit carrying the
PTAT current and twelve units 1.5 times the CTAT current, gives a gate-source difference
r = n·V_T·ln(8·I_P/I_C) whose T·lnT term is convex; 3/4 of it lifts MN_C's source, so the
CTAT current I_C = (V_GS(MN_C) + V(rt))/R2 carries the correction against the concave bow
of V_GS. Copies of the two currents sum into a poly (rppd) output string with 32 one-hot
taps (5-bit trim on pins, about 4 mV a step, 400 mV near code 14), and a two-pole filter
(MIM on the string's top, 3 MΩ of rppd before vref) keeps supply ripple off vref to 1 MHz.
Supply 0.9 to 1.32 V, -40 to 125 °C, 2 pF load. It comes drawn whole, one macro of 255.2 x
293.7 µm with its LEF abstract.

```
      vdd ──────────────────────────────────────────────────────────────────
   ┌─────────┐ vg, dp, dn ┌───────────────────────── gotref_vcore ──┐
   │ startup ├───────────►│ ┌──────────────────────────┐ isp, isc   │ ┌────────┐
   └───▲─────┘            │ │ mirror: composite copies ├────────────┼►│ rdac:  ├─► vref
       │ isense           │ │ of vg and vgc, each its  │            │ │ rppd   │   (2 pF)
       └──────────────────┼─┤ own port                 │            │ │ string,│
                          │ └─┬──────┬──────┬──────────┘            │ │ 32 NMOS│
                          │   │ib    │ip, ik│x, c2                  │ │ taps,  │
                          │ ┌─┴────┐ ┌┴─────┴───────────────────┐   │ │ filter │
                          │ │ amp  │ │ ctat: MN_C (source at rt),│   │ └───▲────┘
                          │ │shunt │ │ R2, MN_K:MN_C2, sink MS,  │   │     │ tap[31:0]
                          │ │comp. │ │ RDA/RDB, vgc master       │   │ ┌───┴──────┐
                          │ └─┬────┘ └───────────────────────────┘   │ │ trim:    │
                          │ ┌─┴──────────┐ dp, dn                    │ │ 5-to-32  │◄ trim[4:0]
                          │ │ptat MP1:MP2├──► amp                    │ │ std cells│
                          │ └────────────┘                           │ └──────────┘
                          └──────────────────────────────────────────┘
```

Every block is drawn, and the macro is one GDS with its pins and a LEF abstract. As
placed by layout/gotref.py (coordinates in µm from the macro's lower left corner):

```
 0,293.7 ┌── vss ring: Metal4 sides, Metal5 sides, on a p+ substrate tie ── vref ▲ (x 201.7) ┐
         │ ┌── vdd ring, inside ───────────────────────────────────────────────────────────┐ │
         │ │ trim (routed)    tap    rdac: 117 rppd segments,        startup: under its    │ │
 trim4 ──┼─┤ 44.0 x 44.0  ─► channel  32 switches, RF, CF         40 x 40 µm MIM           │ │
  ..   ──┼─┤ at (7, 220.5)    (32     126.6 x 66.2 at (76.4, 220.5) 41.2 x 44.7 at         │ │
 trim0 ──┼─┤ (y 234.4-238.4)  jogs)                                 (207.0, 220.5)         │ │
         │ │ ════ Metal2 tracks, one a net: x ip ik c2 ib vg dp dn isense isum vss vdd ═══ │ │
 vdd  ───┼─┤ gotref_vcore: ptat, amp, mirror, ctat, 196.5 x 199.7 at (7, 7); its ports     │ │
 (Metal4 │ │ rise on Metal3 columns from its channel to their tracks                       │ │
 stub)   │ └───────────────────────────────────────────────────────────────────────────────┘ │
      0,0 └────────────────────────────────────────────────────────────────────── 255.2,0 ───┘
```

Leaf cells are xschem schematics (xschem/); the levels above are SPICE
(spice/gotref_vcore.spice, the drawn core: ptat, amp, mirror and ctat; spice/gotref_core.spice,
that core and the start-up; spice/gotref.spice, the top). Each analog block is drawn by its
own KLayout script with the kit's PCells placed one at a time and every wire explicit
(layout/gotref_vcore.py, layout/gotref_startup.py, layout/gotref_rdac.py), and every bench
simulates their extraction. The trim decoder is SystemVerilog (rtl/gotref_trim.sv)
synthesised by Yosys into the kit's standard cells, routed once in the build by the stock
OpenROAD flow (flow/gotref_trim_flow.sh, filler cells only, no decap), and simulated as the
transistors of that routed netlist (6_final.v: two predecoders and a NOR plane, 45 cells,
no net past the Liberty's fan-out limit of 8, so the flow adds no buffer); its GDS is
placed in the macro as routed, its pins on Metal3 (flow/gotref_trim_io.tcl: tap0 to tap31
on its east edge from the bottom up, 0.96 µm apart, trim0 to trim4 on its west edge).
layout/gotref.py places the four blocks, draws every joining wire (the core's port pairs
on the track band, isum, the tap bus, the supply rings with their substrate tie and the
trim block's straps), and writes build/layout/gotref.gds, the abstract layout/gotref.lef
(generated by that script and committed beside it: pins and the metal of every layer as
obstruction) and doc/gotref.png.

The macro's pins (layout/gotref.lef; top subcircuit spice/gotref.spice, port order `vdd vss
trim4 trim3 trim2 trim1 trim0 vref`):

| pin | use | layer | where on the edge |
|---|---|---|---|
| vdd | power | Metal4 stub, 1.0 µm wide; the inner ring (Metal4 2 µm across, Metal5 2 µm up) | west, y 156.4 to 157.4 µm; ring 3 µm inside the edge |
| vss | ground | the outer ring, Metal4 2 µm across, Metal5 2 µm up | the whole edge, 0 to 2 µm inside |
| trim4 .. trim0 | input | Metal3, 0.2 µm | west, trim4 at y 238.3 down to trim0 at 234.4, 0.96 µm apart |
| vref | output | Metal3, 0.3 µm | top, x 201.7 to 202.0 µm |

![the macro](doc/gotref.png)

## Results

Every figure below comes from one `signoff run` of each configuration in the work tree on
the sources of this revision, 2026-12-26, 18:59 to 19:23 UTC (run R; the same commands that
CI's `make test` runs after the tests; its tables: build/signoff/NAME/spec/table.md and
values.csv). CI's own run on a clean clone of commit 08dc523 (`bash .ci/run` with an empty
HOME, 19:59 to 20:18 UTC, 19 min 34 s on 8 cores) gave the same verdicts, 320 tests passed,
and each configuration's values.csv equal to run R's.
Views: the core (gotref_vcore), the
start-up and the output string **extracted** from their layouts (capacitance, parasitics
"c"), the trim logic as the transistors of its **routed** netlist (the kit's standard
cells' SPICE, its wiring not extracted); signoff calls such a run "on the schematic", since
the standard cells are not extracted. Corners: tt (tt, 1.0 V, 27 °C), slow (ss, 0.9 V, -40
°C, resistors and capacitors wcs), fast (ff, 1.32 V, 125 °C, bcs). Verdicts:

| configuration | what it holds | verdict |
|---|---|---|
| signoff/gotref.toml | the specification's rows and ours on the whole circuit, its four planted faults | **SIGNOFF OPEN**: every row of the specification met; of our rows only startup_once_up unmet (on signoff/pending) |
| signoff/gotref_macro.toml | the macro drawn whole: DRC, LVS against spice/gotref.spice with the routed trim netlist, LEF, extraction; trimmed Vref on the extracted macro; area; a planted crossed tap pair | **SIGNOFF OPEN**: all met; the six rows of our own layout rules stand on signoff/pending with a 'tool:' reason, held by `make rules` (below) |
| signoff/gotref_vcore.toml | the drawn core: DRC, LVS, extraction, its least branch feed, area, its planted fault | **SIGNOFF PASS** |
| signoff/gotref_startup.toml | the drawn start-up: DRC, LVS, extraction, its sense node's load once up | **SIGNOFF PASS** |
| signoff/gotref_rdac.toml | the drawn string: DRC, LVS, extraction, its tap steps over 30 mismatch samples | **SIGNOFF PASS** |

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_tt: trimmed error at 27 °C, 1.0 V (trim.err_pct) | ≤ 0.75 % | 0.458 % (code 14) | | | met |
| function: trimmed error at each corner (trim.err_pct) | ≤ 0.75 % | 0.458 % (code 14) | 0.198 % (code 7) | 0.418 % (code 21) | met |
| trimmed_accuracy: 30 mismatch samples, tt, every unit its own device (trim.err_pct) | ≤ 0.75 % | worst 0.496 % (sample 23, code 11; codes 11-16) | | | met |
| untrimmed_spread (trim.vref_untrimmed_mv at code 14, stretch) | reported | mean 402.3 mV, ±3σ 387.3-417.2 mV (3σ 14.9 mV) beside the 124 mV range | | | reported |
| tc: box method, trimmed at 27 °C (tc.tc_ppm) | ≤ 150 ppm/°C | 18.48 | 56.37 | 63.10 | met |
| tc_stretch (tc.tc_ppm) | ≤ 80 ppm/°C | 18.48 | 56.37 | 63.10 | met (stretch) |
| line, 0.9 to 1.32 V (line.line_pct_per_v) | ≤ 1.5 %/V | 0.173 | 0.240 | 0.146 | met |
| psrr at 1 kHz, 2 pF (psrr.psrr_1k_db) | ≥ 35 dB | 60.5 | 54.0 | 58.9 | met |
| startup, 10 µs / 1 ms ramps (startup.settle_us) | ≤ 200 µs | 79.9 / 0 | 115.4 / 0 | 47.2 / 0 | met |
| phase_margin: the smallest of the amplifier, R2 and follower loops (loop.pm_deg) | ≥ 55° | 70.6 (amplifier) | 73.5 (amplifier) | 71.6 (amplifier) | met |
| power at 1.0 V, 27 °C, the routed trim block included (power.power_uw) | ≤ 2.5 µW | 2.34 | | | met |
| amp_input_range (icmr.margin_mv) | ≥ 0 mV | 83.9 | 86.3 | 70.5 | met |
| branch_current, -40 to 125 °C, the sink MS read (branch.min_na) | ≥ 100 nA | 123.2 | 110.6 | 136.2 (MS) | met |
| model_agreement: largest \|model - whole circuit\|, -40 to 125 °C, code 16 (model.err_mv) | ≤ 1 mV | 0.436 | 0.368 | 0.561 | met |
| logic_bench: failures of RTL, Yosys's netlist and the routed netlist around the model (logic.failures) | 0 | 0 (of 96; no analog corner) | | | met |
| logic_reset: unknown taps after power-up with the pins driven (logic.unknown_outputs) | 0 | 0 (of 1024; no analog corner) | | | met |
| logic_route: violations after detailed routing, stock flow (flow.route_violations) | 0 | 0 | | | met |
| logic_slack_slow / logic_slack_fast: worst setup or hold slack, 5 % derate, the flow's slow and fast Liberty (flow.slack_*_ns) | ≥ 0 ns | 4.297 / 4.114 (hold) | | | met |

The project's own rows (signoff/gotref.toml), same run:

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| startup_rearm_short: power-up after 20 µs off, 10 µs / 1 ms | ≤ 200 µs | 46.2 / 0 | 51.6 / 0 | 46.7 / 0 | met |
| startup_rearm_long: power-up after 2 ms off, 10 µs / 1 ms | ≤ 200 µs | 60.5 / 0 | 65.1 / 0 | 47.2 / 0 | met |
| startup_final: first power-up's final Vref at the best code | 397-403 mV | 401.3 | 400.2 | 401.1 | met |
| startup_zero: from the zero state, supply up (design review R14) | ≤ 200 µs | 137.6 | 194.2 | 81.5 | met, 5.8 µs to spare at slow (design note "The zero state's .ic was not held under KLU") |
| copy_isp, copy_isc: the copies into the string at their own ports | ≥ 100 nA | 143.4, 185.7 | 128.9, 194.6 | 160.8, 177.2 | met |
| loop_r2, loop_fvf: the local loops of ctat | ≥ 55° | 81.9, 90.2 | 77.7, 92.7 | 89.8, 98.1 | met |
| trim_code_crossings: best code at 27 °C, 1.0 V, passives bcs / wcs (design review R13) | 2..29 | | 4 / 7 | 21 / 25 | met |
| trimmed_accuracy_slow / _fast: 30 mismatch samples at ss and ff process, each with its passives, 27 °C, 1.0 V (design review R22) | ≤ 0.75 % | | worst 0.516 % (sample 19, code 7; codes 5-9) | worst 0.457 % (sample 4, code 20; codes 18-24) | met |
| untrimmed_spread_process: the same samples before trim, code 14 (stretch) | reported | | mean 430.8 mV, ±3σ 415.6-445.9 (3σ 15.2) | mean 375.5 mV, ±3σ 360.9-390.2 (3σ 14.7) | reported |
| trimmed_accuracy_crossings: the same run at ss and ff each with bcs and with wcs passives (Gotref specification, §3, §12) | ≤ 0.75 % | | worst 0.549 % (bcs, sample 28, code 4); wcs as above | worst 0.477 % (wcs, sample 23, code 22); bcs as above | met |
| trim_reach_foot / trim_reach_top: the code-14 Vref's mean ∓ 3σ inside what codes 31 and 0 bring within 0.75 % (339.3 and 468.6 mV), as σ/mean of the room (trim.reach_foot_mv, trim.reach_top_mv) | ≤ 1/3 (0.3333) | | foot 0.047 / 0.056, top 0.222 / 0.133 (bcs / wcs) | foot 0.136 / 0.227, top 0.053 / 0.046 (bcs / wcs) | met |
| psrr_wideband: least PSRR from 1 kHz to 1 MHz, 2 pF (design review R21) | ≥ 30 dB | 34.6 | 35.3 | 34.4 | met |
| startup_once_up: the start-up's supply pin plus its sense copy once up, -40 to 125 °C (design review R17) | ≤ 20 nA | 50.4 | 29.3 | 161.5 | **unmet**, on signoff/pending after three recorded attempts |
| model_builtin: the model with its built-in values and no parameter file against the whole circuit, -40 to 125 °C, code 16, 1.0 V (model.builtin_err_mv) | ≤ 1 mV | 0.436 | | | met |
| model_builtin_current: the built-in values against a fresh run of the model bench at tt, the same sweep (model.builtin_drift_mv) | ≤ 0.01 mV | 0 | | | met |

The drawn blocks, each on its own (same run):

| block | drawn by | size | DRC, LVS | its row | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| gotref (the macro) | layout/gotref.py | 255.2 x 293.7 µm, 74,957 µm² (row area ≤ 80,000) | 0 errors, match | macro_trimmed: the extracted macro trimmed through its pins to the tap nearest 400 mV, at the corner's supply and temperature, ≤ 0.75 % | 0.458 % (code 14) | 0.198 % (code 7) | 0.418 % (code 21) |
| gotref_vcore | layout/gotref_vcore.py | 196.5 x 199.7 µm, 39,247 µm² (≤ 40,000) | 0 errors, match | core_branch: least feed at the core's own ports, ≥ 100 nA | 155.8 nA | 110.6 nA | 160.3 nA |
| gotref_startup | layout/gotref_startup.py | 41.2 x 44.7 µm | 0 errors, match | sense_load: what the block sinks from its sense node once up, -40 to 125 °C, ≤ 100 nA | 45.0 nA | 28.4 nA | 85.1 nA |
| gotref_rdac | layout/gotref_rdac.py | 126.6 x 66.2 µm, 8,380 µm² | 0 errors, match | tap_step: largest tap step error against the mean step, 30 mismatch samples at tt, ≤ 0.5 LSB | worst 0.025 LSB | | |
| gotref_trim | the stock flow (flow/gotref_trim_flow.sh) | 44.0 x 44.0 µm | the flow's own checks; compared within the macro's LVS | (the logic and flow rows above) | | | |

The untrimmed spread beside the 124 mV range (tap 0 to tap 31 is 31 steps of about 4 mV):
the taps are fixed ratios of tap 14, so a sample trims into 0.75 % only if its Vref at code
14 lies between 339.3 mV (code 31 lifts it to 397.0 mV) and 468.6 mV (code 0 brings it to
403.0 mV). At tt the 30 samples' Vref at code 14 spans 387.3 to 417.2 mV as mean ± 3σ
(mean 402.3, 3σ 14.9 mV). Process and passives move the mean from 361.1 mV (ff with wcs
passives) to 446.1 mV (ss with bcs), most of it MN_C's threshold against its V_GS
extrapolated to 0 K (eight units of 2u/8u, whose threshold moves by +8.1 / -7.8 % of that
at ss / ff: design note "The trim's reach missed the process crossings"), and mismatch
adds about 15 mV of 3σ on each side. Mean ± 3σ at the four process and passive crossings:
431.1-461.1 mV at ss with bcs, 415.6-445.9 at ss with wcs, 360.9-390.2 at ff with bcs,
346.4-375.9 at ff with wcs. The ff/wcs band's foot keeps 6.9 mV above the reach's foot
(trim_reach_foot 0.227) and the ss/bcs band's top 7.5 mV below its top (trim_reach_top
0.222); every one of the 120 samples there trims into 0.75 % (codes 2-6 at ss with bcs,
5-9 with wcs, 18-24 at ff with bcs, 22-28 with wcs; 11-16 at tt).

The six planted faults (Gotref specification, §11; patches in tests/faults/, each planted
by signoff in a copy of the project), same run, each caught:

| fault | the slip | caught by |
|---|---|---|
| tap_bus_one_up | the trim decoder's outputs wired one tap up at the top level (spice/gotref.spice), which no block simulation sees | model_agreement: 3.94 to 4.42 mV at the three corners (limit 1 mV) |
| startup_pulldown_open | the start-up's pull-down MS left unconnected, planted in the start-up's instance in spice/gotref_core.spice (the netlist that the benches simulate; the start-up's own is its extraction) | startup_zero: 600 µs, the record's length, at tt and slow (the core never starts); at fast it still starts from its own leakage, 104.9 µs |
| trim_off_by_one | the decoder selects tap k+1 for code k (rtl/gotref_trim.sv) | logic_bench: 96 failures (RTL, Yosys's netlist and the routed netlist) |
| layout_mp2_drain_on_dp | the core's layout script draws one of MP2's eight units with its drain on dp (layout/gotref_vcore.py) | LVS of gotref_vcore (signoff/gotref_vcore.toml) |
| macro_taps_crossed | the macro's layout script joins the trim block's tap9 to the string's tap10 switch and tap10 to tap9 (layout/gotref.py) | LVS of the macro (signoff/gotref_macro.toml) |
| model_builtin_hand_edit | one of the model's built-in values edited by hand: vdd_par 0.9 V where the bench's file at tt says 1.0 V (model/gotref_model.sv) | model_builtin_current: 0.079 mV at tt (limit 0.01 mV; model_builtin alone would pass it: 0.456 mV in `signoff sim` of the model bench at tt with the patch applied by hand to a copy, 2026-12-26 19:26) |

The specification's rules of our own (§13), measured on the macro's GDS by
layout/wide_spacing.py and judged by `make rules` (2026-12-26 19:43, on the same GDS): space beside wide Metal1 0.85
µm (≥ 0.22), wide Metal3 1.00 µm, wide Metal4 0.60 µm and wide Metal5 0.60 µm (≥ 0.24), Metal5
past 10 µm 2.00 µm (≥ 0.6), LU.b 6.41 µm (≤ 20); no wide Metal2 and no TopMetal2. signoff
can't hold these as rows (a command bench's figures must come from a simulation), so they
stand on signoff/pending with a 'tool:' reason under gotref_macro, and `make rules` holds
them in CI.

The crossings of the specification (§12), one run of `make crossings` on 2026-12-26
(doc/crossings.md, written 19:39, run T, the same views as above; every block's shortest
bench at the eight crossings, `signoff sim -j 2`): every row met there but one, on
signoff/pending under gotref_crossings (and startup_once_up, as at the corners). The sink
MS carries 95.2 nA at ff with wcs passives (both temperatures; the CTAT current falls with
the high resistors). The follower loop of ctat now crosses everywhere, 88.9° at the least
(ff, -40 °C, 1.32 V, wcs), and tc at the crossings is 56.4 ppm/°C at ss with wcs, 38.3 at ss
with bcs, 63.9 and 63.1 at ff with bcs, 58.2 and 66.1 at ff with wcs (0.9 and 1.32 V), all
within the 80 stretch. The least margins: the amplifier loop 63.9° (ff, -40 °C, 1.32 V,
bcs), the R2 loop 74.9° (ss, -40 °C, 0.9 V, bcs), the input range 57.3 mV (ff, -40 °C,
1.32 V, bcs); the slowest start-up from the zero state 195.8 µs (ss, 125 °C, 0.9 V, wcs);
trim codes 4 to 25.

Vref(T) at the three corners, trimmed at 27 °C, from the tc bench on the drawn blocks
(doc/vref_tt.png, drawn by benches/tc_plot.py from the tc_curve.csv files of `make
tc-plot`, 2026-12-26 19:26, run S, which runs the same bench at the three corners and gave
the figures of run R). tt is a bow that peaks near 30 °C (1.22 mV from top to bottom);
slow stays within 0.5 mV to about 15 °C and then falls 3.2 mV to 110 °C; fast rises 4.2 mV
from -40 to 70 °C and falls 0.7 mV from there. The slow and fast curves are tilted opposite ways:
MN_C's slope moves with process (its V_GS against tt: 2 % steeper at ss, 5 % shallower at
ff, scratch dc sweeps of one unit), and one set of weights shares the two tilts out. tt
and slow turn up by 0.6 and 0.5 mV above 110 °C, a leak that grows with temperature, not
traced yet. What is left is not the S-shape of a fully corrected reference. The curvature
term works and has the right sign (without it the cold end was 0.7 to 1.7 mV lower at every
corner on an earlier circuit: design note "The curvature copy did no useful work"), but
its size is short of the bow. Six attempts to enlarge it are in the design note "Vref(T)
is a bow, not an S": each corner alone can be given an S, but a larger correction takes
CTAT slope, and a weak-inversion V_GS spreads with its threshold and its bias current in
value, not in slope, so one set of weights and one trim tilt the other corners by more
than the bow they remove (scratch sweeps of the schematic).

![Vref(T) at tt, slow and fast](doc/vref_tt.png)

The drawn blocks (doc/gotref_vcore.png, doc/gotref_startup.png, doc/gotref_rdac.png,
written by `make layout` from their scripts). The core places its four leaves around a
Metal3 channel that carries its ports. The start-up stands under its 40 x 40 µm sense
capacitor: the bleeder as twelve 0.15u/40u devices in series, the kick on dp beside its
twin on dn. The string is 117 equal rppd segments in one orientation with a dummy at each
end (31 steps and 86 base units, so that the taps ratio as drawn), its 32 switches in one
row above it and their gates on a Metal3 bus to the west edge, RF as 155 equal segments
and CF over the string's west end.

![gotref_vcore layout](doc/gotref_vcore.png)

![gotref_startup layout](doc/gotref_startup.png) ![gotref_rdac layout](doc/gotref_rdac.png)

Drawing the string from its unit cost TC: every segment has a pair of contact heads whose
TC is negative, which lowers the string's TC and tilts Vref(T) (design note "The drawn
string's contact heads tilted Vref(T)"). The weights were refitted on the drawn string with
MN_C at 2u/8u: tc 18.5 / 56.4 / 63.1 ppm/°C at tt / slow / fast (run R), within the row
(150) and the stretch (80); the slow curve falls and the fast one rises with temperature,
opposite tilts that one set of weights shares out between them.

The supply current at tt, 27 °C is 2.34 µA (power bench, the routed trim block included),
above the specification's "about 1.2 µA": every branch carries 100 nA or more at every
corner, the CTAT-fed branches fall by about a third when fast and hot, and the c2 copy
carries 1.5 units so that the sink MS keeps 100 nA (design review R23). Once up, the
start-up costs 50.4 / 29.3 / 161.5 nA at tt / slow / fast, the most over -40 to 125 °C
(branch bench, startup_idle_na; at fast 228.4 nA with the bleeder as one 0.15u/480u
device, 161.5 nA as twelve 0.15u/40u in series, the same gate area; with the one device,
most of it was the bleeder's gate current, a split not measured again). Our own row for
it (startup_once_up, 20 nA; design review R17) is unmet: three designs were tried (design
note "The start-up drew tens of nA once the reference was up"), and the one that drew 0.7
/ 0.13 / 7.4 nA did not start after 2 ms off at tt with the 1 ms ramp, so the bleeder cell
stays, with its figure on signoff/pending.

The real-number model, model/gotref_model.sv (module gotref_model: trim[4:0], real vdd,
real temp_c in, real vref and a valid flag out; gotref_model_core takes the decoder's
taps), reads like its equations: I_P from V_T·ln8 over R1, I_C from MN_C's V_GS and 3/4
of the curvature pair's r over R2, the copies' weights, the string's taps with each
resistor's TC, the supply slope, and valid below the supply where the core runs. The
model bench (benches/model.py) takes its parameters at each corner from block simulations
of that corner (the core with its copies into fixed voltages, and the string alone, each
at five temperatures), never from the whole circuit's curve, then compares it with the
whole circuit at code 16 from -40 to 125 °C (model_agreement above). Without a parameter
file the model takes its built-in values, the typical corner's: the bench's file at tt,
written into a marked block of the model by model/defaults.py (`make model-defaults`), so
that a chip's simulation at typical that passes no file gets the model_builtin row's
agreement; model_builtin_current fails once the block and a fresh run of the bench differ.

The datasheet is doc/datasheet.md, with its curves drawn by `make plots` on the macro as
drawn (2026-12-26, 19:26 to 19:57 UTC, run S): Vref(T), line, PSRR, start-up, trim over mismatch and
noise; the few figures of scratch runs on an earlier circuit are marked there.

## Commands

    make sim     # the whole circuit at tt: Vref at each of the 32 codes, the best code,
                 # and the trimmed result confirmed by a transient through the trim pins
    make test    # measurement tests (pytest), then signoff run on every configuration
                 # in signoff/, the layout rules of our own (make rules), then the pending list
    make layout  # every drawn block and the macro: build/layout/*.gds, the macro's
                 # abstract layout/gotref.lef and the pictures doc/gotref*.png
    make rules   # wide-line spaces and LU.b of the macro's GDS, measured and judged
    make tc-plot # Vref(T) of the tc bench at tt, slow and fast, as doc/vref_tt.png
    make plots   # the datasheet's curves (tc-plot, line, psrr, startup, noise and the
                 # mismatch run's trim), outside CI, into doc/*.png
    make crossings # each block's shortest bench at the eight crossings of the
                 # specification (§12), outside CI, into doc/crossings.md
    make model-defaults # the model bench at tt, then its file written into the
                 # model's built-in values (model/defaults.py)

`make` alone builds the netlists of the leaf cells (xschem) and of the trim logic
(Yosys, the stock flow once into build/logic/flow, then flow/spice_pins.py on its routed
netlist; about a minute, and not again while nothing changed). `.ci/run` installs what CI
uses and calls `make test`.

The project needs `signoff`, the team's tested sign-off command (see `signoff help`);
the project writes benches and circuits, never the checks signoff makes. The last line
of a signoff run decides: only **SIGNOFF PASS** is signed off. While rows stand on
signoff/pending the verdict is SIGNOFF OPEN.
`.ci/run` also needs Icarus Verilog (iverilog, vvp), OpenROAD and the stock flow in
$FLOW_HOME (the trim logic's flow), beside ngspice, xschem, Yosys, KLayout, Magic and
Netgen.

## Files

xschem/ leaf cells; spice/ the levels above; layout/ the drawing scripts (draw.py, the
kit's PCells and plain shapes for all of them; gotref_vcore.py, gotref_startup.py,
gotref_rdac.py, one a block; gotref.py, the macro; gotref.lef, the macro's abstract,
generated by gotref.py) and the rule-measuring script; model/ the real-number model and
the script that writes its built-in values (defaults.py); rtl/
and flow/ the trim logic, its synthesis and its run of the stock OpenROAD flow; mk/ the
Makefile's parts; benches/ the benches (plain ngspice decks, and Python command benches
for trim, tc, startup, loop, model, logic and flow; benches/crossings.toml the crossings'
corners, with their measurement code in benches/gotref_meas.py); tests/ the measurement
tests (tests/faults/ the planted faults' patches); signoff/ the configurations
(gotref.toml for the circuit, gotref_macro.toml for the macro drawn whole,
gotref_vcore.toml, gotref_startup.toml and gotref_rdac.toml for the drawn blocks), the
locked limits' copy and the pending list; doc/ the datasheet (doc/datasheet.md), the
review table (doc/review.md), the second review's cases (doc/design_review.rst), design
notes (doc/notes/) and plots.
