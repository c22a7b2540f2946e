# Gotref

Gotref is an always-on 400 mV voltage reference hard macro on IHP SG13G2, for the
sleep-state supply monitor and wake logic of an optical-link transceiver (Gotref
specification, §1). It is MOS-only, with every device in weak inversion: a PTAT current
from a ratioed PMOS pair over R1, a CTAT current from the gate-source voltage of a
weak-inversion NMOS over R2, and a curvature current from a ratioed (8:1) NMOS pair, one
carrying the PTAT and one the CTAT current, whose gate-source difference carries a
T·lnT term over R3 that cancels the bend of the CTAT device. The three currents sum
into a poly (rppd) output string with 32 one-hot taps (5-bit trim on pins, about 4 mV a
step, 400 mV at code 13). Supply 0.9 to 1.32 V, -40 to 125 °C, 2 pF load.

```
      vdd ─────────────────────────────────────────────────────────────────────
   ┌─────────┐ vg ┌──────────────────────────────┐ isp, isc ┌───────────┐
   │ startup ├───►│ mirror: composite copies of  ├─────────►│ rdac:     ├──► vref
   └───▲─────┘    │ vg, vgc, vgn, each its port  ├─────────►│ rppd      │    (2 pF)
       │ isense   └─┬─────┬──────┬───────┬───────┘ icv (low │ string,   │
       └────────────┘     │ib    │ip, ic │x, r, vgn  in the │ 32 NMOS   │
   ┌────────┐ dp,dn ┌─────┴──┐ ┌─┴───────┴────────┐ string) │ tap       │
   │  ptat  ├──────►│  amp   │ │ ctat: MN_C, R2,  │          │ switches  │
   │ MP1:MP2│◄─ vg ─┤ Miller │ │ MN_K:MN_C2, R3,  │          └─────▲─────┘
   └────────┘       └────────┘ │ vgc master       │   ┌──────────┐ │ tap[31:0]
                               └─ vgc, vgn ───────┘   │ trim:    ├─┘ one-hot,
                                                       │ 5-to-32  │   active high
                                        trim[4:0] ────►│ std cells│
                                                       └──────────┘
```

Leaf cells are xschem schematics (xschem/), the levels above are SPICE
(spice/gotref_core.spice, spice/gotref.spice), the trim decoder is SystemVerilog
(rtl/gotref_trim.sv) synthesised by Yosys into the kit's standard cells and simulated
as their transistors. Top ports: `vdd vss trim4 trim3 trim2 trim1 trim0 vref`.

## Results

Every figure below comes from the **schematic** (no part is drawn yet), from one run of
`signoff run signoff/gotref.toml` on 2026-12-25 (its table: build/signoff/gotref/spec/
table.md). Corners: tt (tt, 1.0 V, 27 °C), slow (ss, 0.9 V, -40 °C, resistors and
capacitors wcs), fast (ff, 1.32 V, 125 °C, bcs). Rows not met stand on signoff/pending.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_tt: trimmed error at 27 °C, 1.0 V (trim.err_pct) | ≤ 0.75 % | 0.349 % (code 12) | | | met |
| function: trimmed error at each corner (trim.err_pct) | ≤ 0.75 % | 0.349 % (code 12) | 0.511 % (code 4) | 0.305 % (code 21) | met |
| trimmed_accuracy: 30 mismatch samples, tt (trim.err_pct) | ≤ 0.75 % | worst 0.525 % | | | met (mismatch understated, see pending) |
| untrimmed_spread (trim.vref_untrimmed_mv, stretch) | reported | 403.2 mV mean, σ 8.2 mV, 3σ 25.2 mV | | | reported |
| tc: box method, trimmed at 27 °C (tc.tc_ppm) | ≤ 150 ppm/°C | 93.1 | 215.5 | 288.8 | missed at slow, fast; needs the extracted core |
| tc_stretch (tc.tc_ppm) | ≤ 80 ppm/°C | 93.1 | 215.5 | 288.8 | missed (stretch) |
| line, 0.9 to 1.32 V (line.line_pct_per_v) | ≤ 1.5 %/V | 0.65 | 0.50 | 5.13 | missed at fast |
| psrr at 1 kHz, 2 pF (psrr.psrr_1k_db) | ≥ 35 dB | 43.7 | 42.9 | 34.2 | missed at fast |
| startup, 10 µs / 1 ms ramps (startup.settle_us) | ≤ 200 µs | 16.2 / 0 | 125.5 / 0 | 10.0 / 128.0 | met |
| phase_margin: the smallest of amp, R2 and R3 loops (loop.pm_deg) | ≥ 55° | 64.8 | 58.1 | 60.0 | met |
| power at 1.0 V, 27 °C (power.power_uw) | ≤ 2.5 µW | 2.43 | | | met |
| amp_input_range (icmr.margin_mv) | ≥ 0 mV | 80.2 | 78.7 | 84.9 | met |
| branch_current, -40 to 125 °C (branch.min_na) | ≥ 100 nA | 111.6 | 111.4 | 66.8 | missed at fast |
| model_agreement (model.err_mv) | ≤ 1 mV | | | | not built |
| logic_bench, logic_reset, logic_route, logic_slack_slow, logic_slack_fast | 0 / ≥ 0 | | | | not built |

The project's own rows (the second review's cases, signoff/gotref.toml):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| startup_rearm_short: power-up after 20 µs off, 10 µs / 1 ms | ≤ 200 µs | 13.7 / 0 | 16.6 / 0 | 10.0 / 128.0 |
| startup_rearm_long: power-up after 2 ms off, 10 µs / 1 ms | ≤ 200 µs | 13.3 / 0 | 114.0 / 0 | 10.0 / 128.0 |
| startup_final: first power-up's final Vref at the best code | 397-403 mV | 398.6 | 398.0 | 401.2 |
| copy_isp, copy_isc, copy_icv: summed copies at their own ports | ≥ 100 nA | 162.3, 118.3, 111.6 | 146.0, 146.1, 157.4 | 182.0, 95.1, 66.8 |
| loop_r2, loop_r3: the V→I loops of ctat | ≥ 55° | 65.2, 78.9 | 58.1, 77.7 | 72.7, 91.3 |

Vref(T) at tt, code 12, from the tc bench (schematic; doc/vref_tt.png, made by
`make tc-plot` with benches/tc_plot.py), showing the S-shape of the curvature-corrected
reference: rise to 398.6 mV near 25 °C, fall to 392.5 mV near 105 °C, upturn to 398.2 mV
at 125 °C.

![Vref(T) at tt](doc/vref_tt.png)

The supply current at tt, 27 °C is 2.43 µA (power bench, schematic), above the
specification's "about 1.2 µA": 100 nA or more in every branch at every corner needs
the CTAT-fed branches high at 27 °C, since they fall by about half when fast and hot
(177 nA at tt, 27 °C in a schematic op; 93-96 nA at fast in the branch bench, still
short), and the three summed copies each need their own 100 nA (doc/design_review.rst,
case 2).

## Commands

    make sim     # the whole circuit at tt: Vref at each of the 32 codes, the best code,
                 # and the trimmed result confirmed by a transient through the trim pins
    make test    # measurement tests (pytest), then signoff run on every configuration
                 # in signoff/, then the pending list

`make` alone builds the netlists of the leaf cells (xschem) and of the trim logic
(Yosys, then flow/spice_pins.py). `.ci/run` installs what CI uses and calls `make test`.

The project needs `signoff`, the team's tested sign-off command (see `signoff help`);
the project writes benches and circuits, never the checks signoff makes. The last line
of a signoff run decides: only **SIGNOFF PASS** is signed off. While rows stand on
signoff/pending the verdict is SIGNOFF OPEN.

## Files

xschem/ leaf cells; spice/ the levels above; rtl/ and flow/ the trim logic and its
synthesis; mk/ the Makefile's parts; benches/ the benches (plain ngspice decks, and
Python command benches for trim, tc, startup and loop, with their measurement code in
benches/gotref_meas.py); tests/ the measurement tests; signoff/ the configuration, the
locked limits' copy and the pending list; doc/ the review table (doc/review.md), the
second review's cases (doc/design_review.rst), design notes (doc/notes/) and plots.
