# Gotref

Gotref is an always-on 400 mV voltage reference hard macro on IHP SG13G2, for the
sleep-state supply monitor and wake logic of an optical-link transceiver (Gotref
specification, §1). It is MOS-only, with every device in weak inversion: a PTAT current
from a ratioed PMOS pair over R1, and a CTAT current from the gate-source voltage of a
weak-inversion NMOS (MN_C) over R2. The curvature term follows the MOS-only
curvature-compensated reference paper (§2.1): a ratioed (1:8) NMOS pair, the unit device
carrying the PTAT and the eight-unit one the CTAT current, gives a gate-source difference
r = n·V_T·ln(8·I_P/I_C) whose T·lnT term is convex; 3/4 of it lifts MN_C's source, so the
CTAT current I_C = (V_GS(MN_C) + V(rt))/R2 carries the correction against the concave bow
of V_GS. Copies of the two currents sum into a poly (rppd) output string with 32 one-hot
taps (5-bit trim on pins, about 4 mV a step, 400 mV at code 14). Supply 0.9 to 1.32 V,
-40 to 125 °C, 2 pF load.

```
      vdd ──────────────────────────────────────────────────────────────────
   ┌─────────┐ vg, dp, dn ┌───────────────────── gotref_vcore (drawn) ──┐
   │ startup ├───────────►│ ┌──────────────────────────┐ isp, isc       │ ┌────────┐
   └───▲─────┘            │ │ mirror: composite copies ├────────────────┼►│ rdac:  ├─► vref
       │ isense           │ │ of vg and vgc, each its  │                │ │ rppd   │   (2 pF)
       └──────────────────┼─┤ own port                 │                │ │ string,│
                          │ └─┬──────┬──────┬──────────┘                │ │ 32 NMOS│
                          │   │ib    │ip, ik│x, c2                      │ │ taps   │
                          │ ┌─┴────┐ ┌┴─────┴───────────────────┐       │ └───▲────┘
                          │ │ amp  │ │ ctat: MN_C (source at rt),│       │     │ tap[31:0]
                          │ │shunt │ │ R2, MN_K:MN_C2, sink MS,  │       │ ┌───┴──────┐
                          │ │comp. │ │ RDA/RDB, vgc master       │       │ │ trim:    │
                          │ └─┬────┘ └───────────────────────────┘       │ │ 5-to-32  │◄ trim[4:0]
                          │ ┌─┴─────────┐ dp, dn                         │ │ std cells│
                          │ │ptat MP1:MP2├──► amp                        │ └──────────┘
                          │ └───────────┘                                │
                          └──────────────────────────────────────────────┘
```

Leaf cells are xschem schematics (xschem/); the levels above are SPICE
(spice/gotref_vcore.spice, the drawn core: ptat, amp, mirror and ctat; spice/gotref_core.spice,
that core and the start-up; spice/gotref.spice, the top). The core is drawn by one KLayout
script, layout/gotref_vcore.py (picture below), and every bench simulates its extraction;
the start-up, the output string and the trim logic stay schematic. The trim decoder is
SystemVerilog (rtl/gotref_trim.sv) synthesised by Yosys into the kit's standard cells and
simulated as their transistors. Top ports: `vdd vss trim4 trim3 trim2 trim1 trim0 vref`.

## Results

Every figure below comes from one run of `make signoff` (`signoff run` on each configuration)
on 2026-12-25, 18:00 to 18:17 UTC (its tables: build/signoff/gotref/spec/table.md and
values.csv), with
gotref_vcore **extracted** from its layout (capacitance, parasitics "c") and the start-up,
the output string and the trim logic as **schematic**; signoff calls such a run "on the
schematic" since part of it is. Corners: tt (tt, 1.0 V, 27 °C), slow (ss, 0.9 V, -40 °C,
resistors and capacitors wcs), fast (ff, 1.32 V, 125 °C, bcs). `signoff run
signoff/gotref.toml` ends **SIGNOFF PASS**: every row of the specification met at every
corner, and the four planted faults caught. `signoff run signoff/gotref_vcore.toml` ends
SIGNOFF OPEN: DRC, LVS, extraction and its fault pass, and its five rows of our own layout
rules stand on signoff/pending with a 'tool:' reason (below).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_tt: trimmed error at 27 °C, 1.0 V (trim.err_pct) | ≤ 0.75 % | 0.467 % (code 15) | | | met |
| function: trimmed error at each corner (trim.err_pct) | ≤ 0.75 % | 0.467 % (code 15) | 0.195 % (code 4) | 0.237 % (code 26) | met |
| trimmed_accuracy: 30 mismatch samples, tt, every unit its own device (trim.err_pct) | ≤ 0.75 % | worst 0.463 % (sample 2, code 13; codes 11-21) | | | met |
| untrimmed_spread (trim.vref_untrimmed_mv at code 14, stretch) | reported | mean 395.1 mV, ±3σ 365.6-424.5 mV (3σ 29.4 mV) beside the 124 mV range | | | reported |
| tc: box method, trimmed at 27 °C (tc.tc_ppm) | ≤ 150 ppm/°C | 40.2 | 39.5 | 58.5 | met |
| tc_stretch (tc.tc_ppm) | ≤ 80 ppm/°C | 40.2 | 39.5 | 58.5 | met (stretch) |
| line, 0.9 to 1.32 V (line.line_pct_per_v) | ≤ 1.5 %/V | 0.33 | 0.28 | 1.01 | met |
| psrr at 1 kHz, 2 pF (psrr.psrr_1k_db) | ≥ 35 dB | 56.1 | 54.2 | 56.1 | met |
| startup, 10 µs / 1 ms ramps (startup.settle_us) | ≤ 200 µs | 31.7 / 0 | 57.6 / 0 | 13.9 / 0 | met |
| phase_margin: the smallest of the amplifier, R2 and follower loops (loop.pm_deg) | ≥ 55° | 65.9 | 62.5 | 79.8 | met |
| power at 1.0 V, 27 °C (power.power_uw) | ≤ 2.5 µW | 2.20 | | | met |
| amp_input_range (icmr.margin_mv) | ≥ 0 mV | 80.1 | 78.7 | 75.0 | met |
| branch_current, -40 to 125 °C (branch.min_na) | ≥ 100 nA | 123.5 | 110.7 | 138.7 | met |
| model_agreement: largest \|model - whole circuit\|, -40 to 125 °C, code 16 (model.err_mv) | ≤ 1 mV | 0.230 (model 403.66, circuit 403.43 mV at 110 °C) | 0.227 (453.94, 453.71 at 110 °C) | 0.268 (364.25, 364.52 at 115 °C) | met |
| logic_bench: codes failing, RTL and gate level around the model (logic.failures) | 0 | 0 of 64 (no analog corner) | | | met |
| logic_reset: unknown taps after power-up with the pins driven (logic.unknown_outputs) | 0 | 0 of 1024 (no analog corner) | | | met |
| logic_route: violations after detailed routing, stock flow (flow.route_violations) | 0 | 0 | | | met |
| logic_slack_slow / logic_slack_fast: worst setup or hold slack, 5 % derate, the flow's slow and fast Liberty (flow.slack_*_ns) | ≥ 0 ns | 4.157 / 4.062 (hold) | | | met |

The project's own rows (signoff/gotref.toml), same run:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| startup_rearm_short: power-up after 20 µs off, 10 µs / 1 ms | ≤ 200 µs | 14.5 / 0 | 19.2 / 0 | 12.8 / 0 |
| startup_rearm_long: power-up after 2 ms off, 10 µs / 1 ms | ≤ 200 µs | 22.2 / 0 | 21.5 / 0 | 13.9 / 0 |
| startup_final: first power-up's final Vref at the best code | 397-403 mV | 401.8 | 400.7 | 400.9 |
| startup_zero: from the zero state, supply up (design review R14) | ≤ 200 µs | 87.2 | 121.4 | 27.8 |
| copy_isp, copy_isc: the copies into the string at their own ports | ≥ 100 nA | 123.6, 247.8 | 110.8, 277.5 | 139.3, 224.8 |
| loop_r2, loop_fvf: the local loops of ctat | ≥ 55° | 71.1, 90.3 | 65.4, 89.7 | 79.8, 121.3 |
| trim_code_crossings: best code at 27 °C, 1.0 V, passives bcs / wcs (design review R13) | 2..29 | | 2 / 3 | 26 / 29 |

The four planted faults (Gotref specification, §11; patches in tests/faults/, each planted
by signoff in a copy of the project), same run, each caught:

| fault | the slip | caught by |
|---|---|---|
| tap_bus_one_up | the trim decoder's outputs wired one tap up at the top level (spice/gotref.spice), which no block simulation sees | model_agreement: 3.86 to 4.54 mV at the three corners (limit 1 mV) |
| startup_pulldown_open | the start-up's pull-down MS left unconnected (xschem/gotref_startup.sch) | startup_zero: 600 µs, the record's length, at tt and slow (the core never starts; at fast it still starts from its own leakage, 32.6 µs) |
| trim_off_by_one | the decoder selects tap k+1 for code k (rtl/gotref_trim.sv) | logic_bench: 64 failing codes (RTL and gate level) |
| layout_mp2_drain_on_dp | the layout script draws one of MP2's eight units with its drain on dp (layout/gotref_vcore.py) | LVS of gotref_vcore (signoff/gotref_vcore.toml) |

The drawn core, `signoff run signoff/gotref_vcore.toml` (same day): DRC 0 errors in the
kit's KLayout deck (which also ran M1.e, Mn.e, Mn.f, LU.b and TM2.bR), LVS match, extraction
done; 178.8 x 178.9 µm (31,976 µm², row area ≤ 40,000 µm²); core_branch, the least feed at the
core's own ports with its start-up and a string load: 110.7 nA (slow). The specification's
rules of our own (§13), measured on the GDS by layout/wide_spacing.py and judged by
`make rules`: space beside wide Metal1 11.44 µm (≥ 0.22), wide Metal4 6.045 µm and wide
Metal5 2.30 µm (≥ 0.24), Metal5 past 10 µm 30.3 µm (≥ 0.6), LU.b 5.2 µm (≤ 20); no wide
Metal2, Metal3 or TopMetal2. signoff can't hold these as rows (its benches must simulate),
so they stand on signoff/pending with a 'tool:' reason, and `make rules` holds them in CI.
The crossings of the specification (§12), one run of `make crossings` on 2026-12-25
(doc/crossings.md, written 19:00, same views; the tc bench is among its benches now, since
its temperature sweep is one dc sweep): every row of those benches met at all eight;
tc at the passives against the transistors is 49.9 ppm/°C at ss, 0.9 V, bcs and 24.9 to
25.1 at ff, wcs (45.2 at ff, 0.9 V, bcs; the bench sweeps its own temperatures, so two
crossings that differ only in temperature give one figure);
the least margins there are the amplifier loop's 58.2° (ff, -40 °C, 1.32 V, wcs), the R2
loop's 62.4° (ss, -40 °C, 0.9 V, bcs) and the input range's 50.6 mV (ff, -40 °C, 1.32 V,
wcs). An earlier run of the present circuit (13:11) stopped the loop bench at ss, -40 °C,
0.9 V, bcs, whose operating point had landed in the core's dead dc state; the bench now
redoes such a point from a settling transient, and did so there (design note "The loop
bench's operating point landed in the dead state at one crossing").

Vref(T) at the three corners, trimmed at 27 °C, from the tc bench on the extracted core
(doc/vref_tt.png, drawn by benches/tc_plot.py from the tc_curve.csv files of
`make tc-plot`, which runs the same bench at the three corners). The PTAT pair's junctions
are balanced when hot (eight dummy units with their inner node at MP1's, design note "The
PTAT pair's drain junctions leak unequally when hot"), so there is no hot fall; what is
left is a bow of 2 to 3 mV, not the S-shape of a fully corrected reference. The curvature
term works and has the right sign (without it the cold end is 0.7 to 1.7 mV lower at every
corner: design note "The curvature copy did no useful work", with both curves), but its
size is short of the bow. Six attempts to enlarge it are in the design note "Vref(T) is a
bow, not an S": each corner alone can be given an S, but a larger correction takes CTAT
slope, and a weak-inversion V_GS spreads with its threshold and its bias current in value,
not in slope, so one set of weights and one trim tilt the other corners by more than the
bow they remove (scratch sweeps of the schematic).

![Vref(T) at tt, slow and fast](doc/vref_tt.png)

The drawn core (doc/gotref_vcore.png, written by `make layout` from layout/gotref_vcore.py):

![gotref_vcore layout](doc/gotref_vcore.png)

The supply current at tt, 27 °C is 2.20 µA (power bench), above the specification's
"about 1.2 µA": every branch carries 100 nA or more at every corner, and the CTAT-fed
branches fall by about a third when fast and hot. Once up, the start-up costs 38.5 to
50.2 nA at tt, 20.6 to 31.4 nA at slow and 145.5 to 228.4 nA at fast over -40 to 125 °C
(scratch runs of the branch bench's deck with ammeters on the start-up, datasheet §7); at
fast most of it is its bleeder's gate current through thin oxide, which is not answered in
the design yet (design note "The start-up's bleeder leaks through its gate when fast and
hot").

The real-number model, model/gotref_model.sv (module gotref_model: trim[4:0], real vdd,
real temp_c in, real vref and a valid flag out; gotref_model_core takes the decoder's
taps), reads like its equations: I_P from V_T·ln8 over R1, I_C from MN_C's V_GS and 3/4
of the curvature pair's r over R2, the copies' weights, the string's taps with each
resistor's TC, the supply slope, and valid below the supply where the core runs. The
model bench (benches/model.py) takes its parameters at each corner from block simulations
of that corner (the core with its copies into fixed voltages, and the string alone, each
at five temperatures), never from the whole circuit's curve, then compares it with the
whole circuit at code 16 from -40 to 125 °C (model_agreement above).

The datasheet is doc/datasheet.md, with its curves drawn by `make plots`.

## Commands

    make sim     # the whole circuit at tt: Vref at each of the 32 codes, the best code,
                 # and the trimmed result confirmed by a transient through the trim pins
    make test    # measurement tests (pytest), then signoff run on every configuration
                 # in signoff/, the layout rules of our own (make rules), then the pending list
    make layout  # the drawn core: build/layout/gotref_vcore.gds and doc/gotref_vcore.png
    make rules   # wide-line spaces and LU.b of the drawn core, measured and judged
    make tc-plot # Vref(T) of the tc bench at tt, slow and fast, as doc/vref_tt.png
    make plots   # the datasheet's curves (tc-plot, line, psrr, startup, noise and the
                 # mismatch run's trim), outside CI, into doc/*.png
    make crossings # each block's shortest bench at the eight crossings of the
                 # specification (§12), outside CI, into doc/crossings.md

`make` alone builds the netlists of the leaf cells (xschem) and of the trim logic
(Yosys, then flow/spice_pins.py). `.ci/run` installs what CI uses and calls `make test`.

The project needs `signoff`, the team's tested sign-off command (see `signoff help`);
the project writes benches and circuits, never the checks signoff makes. The last line
of a signoff run decides: only **SIGNOFF PASS** is signed off. While rows stand on
signoff/pending the verdict is SIGNOFF OPEN.
`.ci/run` also needs Icarus Verilog (iverilog, vvp), OpenROAD and the stock flow in
$FLOW_HOME (the trim logic's flow), beside ngspice, xschem, Yosys, KLayout, Magic and
Netgen.

## Files

xschem/ leaf cells; spice/ the levels above; layout/ the core's layout script and the
rule-measuring script; model/ the real-number model; rtl/ and flow/ the trim logic, its
synthesis and its run of the stock OpenROAD flow; mk/ the Makefile's parts; benches/ the benches (plain ngspice decks, and
Python command benches for trim, tc, startup, loop, model, logic and flow; benches/crossings.toml the
crossings' corners, with their measurement code in
benches/gotref_meas.py); tests/ the measurement tests (tests/faults/ the planted faults' patches); signoff/ the configurations
(gotref.toml for the circuit, gotref_vcore.toml for the drawn core), the locked limits'
copy and the pending list; doc/ the datasheet (doc/datasheet.md), the review table (doc/review.md), the
second review's cases (doc/design_review.rst), design notes (doc/notes/) and plots.
