# Gotref: 400 mV always-on voltage reference, IHP SG13G2 (datasheet)

Every figure below comes from the runs listed under "Runs" (section 12, all on
2026-12-25, on the present circuit): `signoff sim` runs of the benches (A to D), scratch
ngspice runs named beside their figures (E to G), and one `make signoff` (H), in which
`signoff run signoff/gotref.toml` ends SIGNOFF PASS (every row of the specification met at
tt, slow and fast, the four planted faults caught) and `signoff run
signoff/gotref_vcore.toml` ends SIGNOFF OPEN with only its five rows of our own layout
rules pending (signoff can't hold a geometry measurement as a row; `make rules` holds
them). Run H gave the same figures as runs B and C for every row they share. "Extracted
core" below means: the drawn core gotref_vcore simulated as extracted from its layout
(capacitance), with the start-up, the output string and the trim logic as schematic
(signoff's table calls such a run "on the schematic", since part of it is). No figure here
comes from the model, except its own agreement (section 10).

## 1 Summary

Gotref holds 400 mV, trimmed, from -40 to 125 °C on a 0.9 to 1.32 V supply, for the
sleep-state supply monitor and wake logic of an optical-link transceiver (Gotref
specification, §1). It is MOS-only, every device sg13_lv in weak inversion:

- a PTAT current from a 1:8 PMOS pair in one n-well whose gate-source difference sits
  over R1 (I_P = V_T·ln8/R1 plus body and short-channel terms), held by a two-stage
  amplifier with a PMOS input pair in weak inversion;
- a CTAT current from the gate-source voltage of a weak-inversion NMOS MN_C over R2,
  whose source is lifted by 3/4 of the gate-source difference r of a 1:8 NMOS pair
  (the unit at I_P, the eight units at I_C): r carries a convex T·lnT term that works
  against the concave bow of V_GS(MN_C) (the MOS-only curvature-compensated reference
  paper, §2.1);
- composite (self-cascode) PMOS copies of both currents summed into a poly (rppd) string
  with 32 one-hot NMOS taps, chosen by a 5-bit code on pins (a 5-to-32 decoder in the
  kit's standard cells), about 4 mV a step;
- a start-up that kicks the core from any zero-current state and then draws only its
  bleeder (section 7).

| | typ (tt, 1.0 V, 27 °C) | over the three corners |
|---|---|---|
| Vref, trimmed | 401.9 mV (code 15) | 400.8 to 401.9 mV at each corner's own supply and temperature |
| TC, box, -40 to 125 °C, trimmed at 27 °C | 40.2 ppm/°C | 39.5 to 58.5 ppm/°C |
| supply current at 1.0 V, 27 °C | 2.20 µA (2.20 µW) | 2.14 to 2.33 µA |
| line, 0.9 to 1.32 V | 0.33 %/V | 0.28 to 1.01 %/V |
| PSRR at 1 kHz, 2 pF | 56.1 dB | 54.2 to 56.1 dB |
| start-up, 10 µs / 1 ms ramp | 31.7 / 0 µs | 13.9 to 57.6 / 0 µs |
| output noise, 0.1 to 10 Hz (.noise, estimate) | 182 µV rms | 170 to 201 µV rms |
| drawn core | 178.8 x 178.9 µm (31,976 µm²) | |

## 2 Pins

From the top subcircuit (spice/gotref.spice), port order `vdd vss trim4 trim3 trim2 trim1
trim0 vref`, and the specification (§1, §3, §4).

| pin | direction | function |
|---|---|---|
| vdd | supply | 0.9 to 1.32 V; the core, the start-up, the string's switches and the trim decoder all run from it |
| vss | ground | ground of every block; substrate |
| trim4 .. trim0 | input, static CMOS | the trim code, trim4 the most significant bit; inputs of the kit's standard cells (sg13g2 stdcell) powered from vdd and vss. Code k connects tap k to vref; 400 mV sits near code 14 to 15 at tt, 27 °C |
| vref | output, high impedance | 400 mV after trim; a tap of the rppd string behind one NMOS switch: drives a capacitive load (2 pF, the monitor's comparator), no DC load (section 10) |

## 3 Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 0.9 | 1.0 | 1.32 | V |
| temperature | -40 | 27 | 125 | °C |
| load on vref | | 2 | | pF, capacitive; no DC load |
| supply ramp from 0 V | 10 µs | | 1 ms | shown at both ends (section 7) |
| trim pins | vss | | vdd | static; driven or tied, never floating |

The corners of every run: **tt** (process tt, 1.0 V, 27 °C), **slow** (ss, 0.9 V, -40 °C,
resistors and capacitors wcs), **fast** (ff, 1.32 V, 125 °C, bcs), as the specification's
locked corners set them. A bench whose row fixes the conditions (the power row: 1.0 V,
27 °C) ran at slow and fast with their process and passives only.

## 4 Electrical characteristics

Min and max are over tt, slow and fast (the corner in brackets) unless the row names the
mismatch run; typ is tt. View: **X** = extracted core with the rest schematic (the whole
macro on transistors, trim logic included); **S** = a scratch ngspice run of a bench's deck
of the same view, not a bench of the project. Runs A to I: section 12.

| parameter | conditions | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| Vref, trimmed at the corner's own supply and temperature | best code, confirmed by a transient through the trim pins | 400.78 (slow, code 4) | 401.87 (code 15) | 401.87 (tt) | mV | X | C, trim |
| error of that trimmed Vref from 400 mV | as above | 0.195 (slow) | 0.467 | 0.467 (tt) | % | X | C, trim |
| Vref trimmed at 27 °C, 1.0 V | each process corner's best code: ss code 3, tt 15, ff 26 | 398.09 (ss) | 401.87 | 401.87 (tt) | mV | X | C, trim |
| trimmed error, 30 mismatch samples | tt, 27 °C, 1.0 V, each sample at its best code | 0.005 | 0.237 (median) | 0.463 (sample 2, code 13) | % | X | D, trim |
| code chosen, 30 mismatch samples | as above | 11 | 15 (median) | 21 | | X | D, trim |
| Vref untrimmed at code 14, 30 mismatch samples | tt, 27 °C, 1.0 V | 372.5 | 395.1 (mean) | 412.1 | mV | X | D, trim |
| untrimmed 3-sigma about the mean, 30 samples | as above | | 29.4 (365.6 to 424.5) | | mV | X | D, trim |
| Vref untrimmed at code 14, process and passives | 27 °C, 1.0 V; ss/ff each with bcs and wcs passives | 347.39 (ff, wcs) | 397.87 | 456.61 (ss, bcs) | mV | X | C, trim |
| code chosen at those process and passive crossings | 27 °C, 1.0 V | 2 (ss, bcs) | 15 | 29 (ff, wcs) | | X | C, trim |
| trim step, mean of 31 | corner's own supply and temperature | 3.596 (fast) | 4.000 | 4.478 (slow) | mV | X | C, trim |
| trim range, tap 0 to tap 31 | as above | 307.5-419.0 (fast) | 341.9-465.9 | 382.9-521.7 (slow) | mV | X | C, trim |
| TC, box method | -40 to 125 °C in 5 °C steps, trimmed at 27 °C | 39.5 (slow) | 40.2 | 58.5 (fast) | ppm/°C | X | H, tc |
| Vref(T) span, max - min | as above | 2.59 (slow) | 2.66 | 3.86 (fast) | mV | X | B, tc |
| TC, box method, at the crossings | ss 0.9 V and ff 0.9 / 1.32 V, each with both passive corners; trimmed at 27 °C | 24.9 (ff, 0.9 V, wcs) | | 58.5 (ff, 1.32 V, bcs: the fast corner) | ppm/°C | X | I, tc |
| line sensitivity | 0.9 to 1.32 V, code 14 | 0.276 (slow) | 0.328 | 1.014 (fast) | %/V | X | A, line |
| PSRR at 1 kHz | code 14, 2 pF | 54.2 (slow) | 56.1 | 56.1 (fast) | dB | X | A, psrr |
| PSRR at 10 kHz | code 14, 2 pF | 56.4 (tt) | 56.4 | 61.4 (fast) | dB | X | A, psrr |
| start-up, 10 µs ramp | supply crossing 0.9 V to Vref within 1 % of final; worst of a first power-up, one after 20 µs off, one after 2 ms off | 13.9 (fast) | 31.7 | 57.6 (slow) | µs | X | A, startup |
| start-up, 1 ms ramp | as above | 0 | 0 | 0 | µs | X | A, startup |
| start-up from the zero state | supply up, gate lines and sense node at vdd; from release | 27.8 (fast) | 87.2 | 121.4 (slow) | µs | X | A, startup |
| phase margin, amplifier loop | 2 pF on vref | 62.5 (slow) | 65.9 | 96.3 (fast) | ° | X | C, loop |
| phase margin, R2 loop of ctat | | 65.4 (slow) | 71.1 | 79.8 (fast) | ° | X | C, loop |
| phase margin, follower loop of ctat | | 89.7 (slow) | 90.3 | 121.3 (fast) | ° | X | C, loop |
| amplifier input range margin | operating common mode inside the input range | 75.0 (fast) | 80.1 | 80.1 (tt) | mV | X | C, icmr |
| supply current (and power) | 1.0 V, 27 °C, settled, mean of 200-300 µs | 2.140 (ss) | 2.203 | 2.331 (ff) | µA (µW) | X | C, power |
| supply current over temperature | corner's own supply, -40 to 125 °C, code 14 | 2.00 (slow, -40 °C) | 2.20 (27 °C) | 3.23 (fast, 125 °C) | µA | S | E |
| least branch current | -40 to 125 °C in 5 °C steps, code 14 | 110.7 (slow) | 123.5 | 138.8 (fast) | nA | X | C, branch |
| start-up's draw once up (its supply pin and the sense copy) | -40 to 125 °C, code 14 | 20.6 (slow) | 43.1 (27 °C) | 228.4 (fast) | nA | S | E |
| output resistance at vref | operating point, 1 nA drawn, code 14 | 0.80 (fast) | 0.88 | 1.13 (slow) | MΩ | S | F |
| output noise density at 1 kHz | .noise, code 14, 2 pF (an estimate) | 2.73 (fast) | 2.87 | 3.13 (slow) | µV/√Hz | X | A, noise |
| output noise, 0.1 to 10 Hz | as above | 170 (fast) | 182 | 201 (slow) | µV rms | X | A, noise |
| output noise, 10 Hz to 100 kHz | as above | 362.6 (tt) | 362.6 | 366.2 (slow) | µV rms | X | A, noise |
| model agreement: largest \|model - whole circuit\| | code 16, -40 to 125 °C in 5 °C steps, corner's supply | 0.227 (slow) | 0.230 | 0.268 (fast) | mV | model against X | H, model |

Not run: the line and PSRR benches at each corner's
best code (they run at code 14); settling after a code change; the start-up at supply
ramps other than 10 µs and 1 ms; the trim pins' input current and capacitance.

## 5 Curves

Each PNG below is written by a script of the project from the runs named, and is
committed with its generator: `make plots` (Makefile) runs tc-plot, then runs A and D,
then benches/plots.py; `make tc-plot` draws Vref(T) by benches/tc_plot.py from run B;
`make layout` draws the layout picture. Every curve is of the extracted core with the rest
schematic.

**Vref(T), trimmed at 27 °C** (tc bench, run B; doc/vref_tt.png, benches/tc_plot.py).
A bow at tt and slow, peaking near 20 to 25 °C and 2.6 mV lower at 125 °C; at fast it
rises from -40 °C to a plateau near 50 °C and turns up above 100 °C. It is not the
S-shape of a fully corrected reference: the curvature term works and has the right sign,
but its size is short of the bow, and a larger one, with one set of weights and one trim,
tilts some corner by more than the bow it removes (design note "Vref(T) is a bow, not an
S", six attempts).

![Vref(T) at tt, slow and fast](vref_tt.png)

**Vref against supply** (line bench, run A; doc/line.png, benches/plots.py). Code 14 at
every corner, so the three curves sit at 397.7, 445.6 and 356.3 mV at 0.9 V; each is drawn
as its change from its value at 0.9 V.

![Vref against supply](line.png)

**PSRR against frequency** (psrr bench, its AC sweep, run A; doc/psrr.png,
benches/plots.py). Code 14, 2 pF. Flat to a few kHz: the gate lines are held
vdd-referenced and the amplifier is compensated by a shunt capacitor at its first stage,
so ripple stays off every V_SG without loop gain (design note "PSRR lost through the
Miller capacitor"); it peaks near 10 to 20 kHz and falls above, to about 17 dB near
700 kHz.

![PSRR against frequency](psrr.png)

**Start-up** (startup bench, run A; doc/startup.png, benches/plots.py). The first
power-up of each ramp at each corner, its best code on the pins; dashed: the supply.
The legend gives the settling that the row judges (from the supply crossing 0.9 V; 0 when
Vref is already within 1 % when the slow ramp crosses 0.9 V). The bench also runs a
power-up after 20 µs and after 2 ms off (section 4), not drawn.

![Start-up from 10 us and 1 ms ramps](startup.png)

**Trim over the mismatch run** (trim bench, 30 samples at tt, run D; doc/trim_mismatch.png,
benches/plots.py). Top: each sample's error from 400 mV at its best code, confirmed by a
transient through the trim pins, against the 0.75 % row. Bottom: the code chosen.

![Trimmed error and codes over 30 mismatch samples](trim_mismatch.png)

**Output noise density** (noise bench, run A; doc/noise.png, benches/plots.py): an
estimate from .noise (section 8).

![Output noise density](noise.png)

**Layout** of the drawn core gotref_vcore (doc/gotref_vcore.png, written by `make layout`
from layout/gotref_vcore.py): resistor arrays at the bottom under the two MIM capacitors,
ptat and amp rows on the left, ctat and mirror rows on the right, a channel of Metal3
columns between them. Its bounding box, read from the GDS of `make layout`: 178.8 x
178.9 µm. DRC 0 errors and LVS match (run H, signoff/gotref_vcore.toml).

![gotref_vcore layout](gotref_vcore.png)

## 6 Supply current: 1.2 µA in the specification, 2.2 µA here

The specification asks for "about 1.2 µA" (§1) and at least 100 nA in each branch, so that
junction and gate leakage at 125 °C stay small beside it (§3). Both can't hold at every
corner. The core carries eight units of the PTAT current I_P (the two PTAT branches, the
amplifier's tail of two units, its second stage, and the copies into MN_C, MN_K and the
string) and 4.57 units of the CTAT current I_C (the vgc master with MH1, the R2 loop's
copy, MN_C2's copy, 1.57 units into the string), besides the start-up's bleeder and the
trim logic's leakage. 1.2 µA over some thirteen branch currents is
about 92 nA a branch before any spread; and a branch's current moves with the corner: the
PTAT-fed ones fall to about 0.71 of their typical value at slow, -40 °C, the CTAT-fed ones
to about 0.6 at fast, 125 °C (Gotref architecture, §3). Each branch is therefore sized to
clear 100 nA at its own worst corner, which puts the typical supply current at 2.2 µA.

Measured (runs C and E):

| | tt | slow | fast |
|---|---|---|---|
| supply current at 1.0 V, 27 °C (power bench) | 2.203 µA | 2.140 µA (ss) | 2.331 µA (ff) |
| supply current at the corner's own supply, -40 to 125 °C (scratch E) | 2.05 to 2.50 µA (2.20 at 27 °C) | 2.00 to 2.34 µA | 2.23 to 3.23 µA |
| least branch current, -40 to 125 °C (branch bench) | 123.5 nA | 110.7 nA | 138.8 nA |
| PTAT branch (each of two) | 123.8 | 111.1 | 139.5 |
| amplifier tail, each half | 123.6 | 110.9 | 139.3 |
| amplifier second stage | 123.5 | 110.9 | 138.8 |
| MN_C (I_P) / MN_K (I_P) | 123.5 / 123.8 | 110.7 / 111.0 | 139.2 / 139.4 |
| MH1 and the vgc master / R2 (I_C) / MN_C2 (I_C) | 161.1 / 162.2 / 162.2 | 180.3 / 180.8 / 180.7 | 145.9 / 148.3 / 148.4 |
| a·I_P copy into the string / b·I_C copy | 123.6 / 247.8 | 110.8 / 277.5 | 139.3 / 224.8 |

(Branch currents in nA, each the least over -40 to 125 °C in 5 °C steps, read at the
drawn core's ports; the sink MS has no port and is not read.) The power row (2.5 µW at
1.0 V, typical, 27 °C) holds with 2.20 µW. Any branch saved is current won back; the
present design spends its margin on the 100 nA floor, as the specification's §3 asks.

## 7 Start-up

The start-up senses the core through one copy of vg into a sense node, which a bleeder
MB (one 0.15u/480u NMOS, gate at vdd) pulls low whenever the core carries no current;
while the node is low, a skewed inverter turns on the kick (MS pulls vg, MDA/MDB pull dp so
that the amplifier takes over). Once the core runs, its sense copy holds the node at vdd
against the bleeder, the kick is off, and the bleeder is what the start-up draws
(design note "The start-up did not fire from the zero state"). Measured on the whole macro
(scratch E, the branch bench's deck with ammeters on the start-up's supply pin and its
sense node, -40 to 125 °C):

| once up, -40 to 125 °C, code 14 | tt (1.0 V) | slow (0.9 V) | fast (1.32 V) |
|---|---|---|---|
| the start-up's supply pin: the bleeder's gate current (the inverter and MR add under 2 nA) | 5.4 to 15.9 nA | 0.9 to 2.7 nA | 75.8 to 230.4 nA |
| the sense copy into the sense node, taken by the bleeder's channel | 44.9 to 22.7 nA | 30.5 to 18.0 nA | 69.7 to -2.1 nA |
| together, what the start-up costs | 38.5 to 50.2 nA | 20.6 to 31.4 nA | 145.5 to 228.4 nA |

(The sense copy's current falls from -40 to 125 °C; at fast, 125 °C it is negative: the
bleeder's gate current then feeds the node and its channel sinks nothing.) The
specification asks for a start-up that draws no current once the reference is up (§3).
This one draws its bleeder: 21 to 50 nA at tt and slow, the price of starting from the
zero state (Gotref design review, R14). At fast the bleeder's gate current, vdd on 72 µm²
of thin oxide, is most of what the start-up costs: up to 230 nA at 1.32 V, 125 °C, 7 % of
the supply current there. The design note "The start-up did not fire from the zero
state" gives 18 to 69 nA for the bleeder's channel alone; its gate current is not yet
answered in the design (design note "The start-up's bleeder leaks through its gate when
fast and hot").

Shown (run A, startup bench, every corner): 10 µs and 1 ms supply ramps, a power-up after
20 µs and after 2 ms off, and the zero state with the supply up; every power-up's final
Vref within 0.75 % of 400 mV at the corner's best code (400.75 to 401.83 mV). The slow
ramp settles before the supply reaches 0.9 V at every corner.

## 8 Output noise (estimate)

ngspice has no periodic noise analysis; Gotref is static (no clock), so the output noise is
taken from a small-signal .noise run about the operating point. It is an estimate: the
noise of the model cards (thermal, shot and flicker of PSP; thermal and flicker of r3_cmc
for rppd), at code 14, 2 pF on vref, no load (run A, noise bench, benches/noise.sp):

| | tt | slow | fast |
|---|---|---|---|
| density at 1 Hz | 84.6 µV/√Hz | 93.8 | 79.1 |
| density at 1 kHz | 2.87 µV/√Hz | 3.13 | 2.73 |
| density at 100 kHz | 0.61 µV/√Hz | 0.53 | 0.62 |
| integrated, 0.1 to 10 Hz | 182 µV rms | 201 | 170 |
| integrated, 10 Hz to 100 kHz | 363 µV rms | 366 | 363 |

The integrals are ngspice's (onoise_total of a .noise run over each band, in V rms); at tt
they agree within 0.5 % with the square root of a trapezoid integral of the printed
density curve (182.4 and 363.9 µV rms, a one-off numpy integral of run A's curve).

The density falls as 1/√f up to about 10 kHz: flicker noise dominates. A scratch .noise
run of the circuit part of the same deck at tt (run G, ngspice's per-device contributions
at 1, 10, 100 Hz and 1 kHz) puts 92 % of the output noise power at 1 to 100 Hz, and 87 % at
1 kHz, in four PMOS devices of 2 µm length, the source-side halves of composite units,
almost all of it their flicker noise: MP1's unit in ptat (about 42 %), the R2 loop's copy
on vgc (24 %), the b·I_C copy into the string (6.28u/2u, 18 %) and the a·I_P copy (8 %). 182 µV rms from 0.1 to 10 Hz is 0.045 % of 400 mV (about 1.2 mV peak to peak); the
specification sets no noise limit.

**The resistor check.** Before the figures above are trusted, the same deck checks that the
kit's poly resistor makes thermal noise in .noise: one rppd resistor (0.5u x 100u) apart
from the circuit, from node ra to ground, fed by a current source (run A, every corner):

| | tt (27 °C) | slow (-40 °C, wcs) | fast (125 °C, bcs) |
|---|---|---|---|
| resistance (operating point, 1 µA) | 50.92 kΩ | 55.47 kΩ | 46.77 kΩ |
| sqrt(4kTR) | 29.05 nV/√Hz | 26.73 | 32.07 |
| .noise density at 0 A, 1 Hz / 1 kHz / 100 kHz | 29.05 / 29.05 / 29.05 | 26.73 (all three) | 32.07 (all three) |
| ratio at 1 kHz | 1.000 | 1.000 | 1.000 |
| density at 1 µA, 1 Hz / 1 kHz | 106.4 / 29.24 | 114.7 / 26.96 | 99.3 / 32.21 |

rppd (r3_cmc) makes exactly 4kTR with no current, and adds a flicker term with current
through it (kfn of the model card: at 1 µA this resistor's 1/f corner lies near 13 Hz).
The deck prints the circuit's figures only if that ratio is within 1 % of 1. MOS noise was
not checked against a known answer here.

## 9 Design choices against leakage, the single threshold and the temperature range

The specification asks the datasheet to explain each choice against thin-oxide leakage
when hot, the single threshold and the wide temperature range (§3). The reasons are in the
design notes (doc/notes/), named here by title.

**Thin-oxide leakage when hot.** The kit's sg13_lv devices have 2.24 nm (NMOS) and 1.97 nm
(PMOS) oxide, and their model cards carry gate current; at ff, 125 °C a 16 µm-wide PMOS
drain leaks about 2.6 to 2.9 nA through its junction even at long L, and a 2u/2u NMOS at
V_GS = 0 passes 34 nA (Gotref architecture, §1).
- Every branch carries at least 100 nA at every corner (110.7 nA least, run C), so that a
  few nA of leakage are a few percent, not the current itself.
- Wherever two nodes are held equal, their junctions are made equal. The PTAT pair's
  eight-unit side had sixteen junctions on dn against two on dp; the amplifier, holding
  dp = dn, starved MP2 by the difference, and the PTAT current rose when hot and followed
  vdd (the fast corner's line was 5.1 %/V). Eight dummy composite units on dp, both parts
  off, their inner node at MP1's, balance it (design note "The PTAT pair's drain junctions
  leak unequally when hot"); the start-up's kick devices on dp have an always-off twin on dn.
- Devices are no wider than their inversion level needs, so their drains leak less.
- One tap switch in the path, NMOS 0.3u/0.5u with bulk at vss, minimum width: 31 off PMOS
  switches of 2 µm once leaked about 8 nA into the string at 125 °C (design note "Off tap
  switches leaked into the string when hot"); the on switch's gate current (103 pA at
  fast, 1.32 V) through the tap's resistance moves Vref by about 0.07 mV (design note "PMOS
  tap switches do not turn on at the slow corner"). No other device of the signal path has
  more than its own V_GS across its oxide.
- The trim decoder is a handful of standard cells (their leakage grows about fivefold from
  27 to 125 °C) and only drives gates.
- At fast, 125 °C the start-up's bleeder sinks nothing (its gate current outweighs its
  channel); there the core starts from its own leakage, and the zero-state start-up still
  settles in 27.8 µs (run A). That gate current is the one place where thin oxide costs
  supply current: the bleeder (0.15u/480u, gate at vdd) draws 76 to 230 nA through its
  oxide at fast (section 7).

**The single threshold.** Only the kit's sg13_lv devices are used (§3): one threshold
flavour, which moves with process and sets every V_GS. At 0.9 V, ss, -40 °C a PMOS V_SG
is 0.40 to 0.45 V and a composite copy needs 0.2 V, so every device runs in weak
inversion, and channel length is the knob for each V_GS (NMOS V_TH about 0.20 V at
10 x 10 µm, 0.50 V at 0.13 µm).
- Composite (self-cascode) units, 4u/2u under 16u/0.5u, give a cascode's output
  resistance from one threshold flavour, by length alone, in 0.2 V of headroom; every gate-line master is the same
  unit as its copies (Gotref design review, R2), so copies track supply: line 0.28 to 1.01 %/V.
- The amplifier's input common mode: PTAT loads put dp and dn at 0.077 V at slow, so the
  PMOS input pair stays inside its range at 0.9 V, -40 °C with 78.7 mV to spare (run C).
- Tap switches are NMOS with vdd on the selected gate: a PMOS switch with only the tap
  voltage on its gate does not turn on at slow (3 GΩ to 137 MΩ; design note "PMOS tap
  switches do not turn on at the slow corner").
- MN_C is 0.5u/0.13u for a large V_GS, hence a large CTAT voltage; its threshold's process
  spread is the untrimmed spread (design note "The untrimmed Vref moves too far with
  process"): 347 to 457 mV at code 14 over the process and passive crossings (run C),
  which the 5-bit trim covers with codes 2 to 29. Its short channel brings strong
  drain-induced barrier lowering, so its drain is set by the helper MH1's V_GS, not by the
  supply (design note "Taps moved 16 mV after the R2 loop's helper changed").

**The wide temperature range.** From -40 to 125 °C V_T grows 1.7-fold, and every
weak-inversion current and gate-source voltage moves with it.
- rppd (+170 ppm/K) everywhere, not rhigh (-2300 ppm/K): with rhigh the PTAT branches would
  swing 0.67 to 1.67 times their typical current over the range, with rppd 0.78 to 1.31
  times; rppd matches three times better; Vref is resistor ratios times voltages, so the
  resistors' own TC cancels to first order (Gotref architecture, §1).
- The PTAT pair shares one n-well at vdd: I_P = V_T·ln8/R1 without the slope factor n(T).
- Each branch is sized by its worst factor over the range plus 10 % (section 6).
- The weights of the two copies into the string (1 : 1.57 units) and the fraction of r
  (0.75) were chosen on tt, slow and fast at once, not at tt (Gotref design review, R12): 39.5 to
  58.5 ppm/°C (run H).
- The curvature term r = n·V_T·ln(8·I_P/I_C) is convex and enters I_C through MN_C's
  source, as the reference paper does; without it the cold end falls 0.7 to 1.7 mV further
  (design note "The curvature copy did no useful work"). It is short of the bow, so the
  curve is a bow, not an S; making it larger spreads the linear TC over the threshold and
  passive corners (design note "Vref(T) is a bow, not an S").
- The start-up is shown at both temperature ends, from both ramps and the zero state.

## 10 Integration notes

**Trim.** At 27 °C and 1.0 V, find the code whose Vref is nearest 400 mV and hold it on
trim4..trim0; that is what the trim bench does (all 32 taps in one operating point, then a
transient through the pins at the chosen code). Codes rise by about 4 mV a step (3.6 mV at
fast, 4.5 mV at slow, run C), so the best code lies within half a step, about 2 mV (0.5 %),
of 400 mV. Typical parts trim near code 14 to 15; over process, passives and 30 mismatch
samples the codes chosen ran from 2 to 29 (runs C, D). Vref must be read without loading
it (below): through the monitor's own comparator or a buffer, not a meter of 10 MΩ.
The trim pins are static; tie them or drive them from a register held through the
sleep state. A change of code moves Vref to the new tap behind a switch of up to about
2.5 MΩ into 2 pF (design note "PMOS tap switches do not turn on at the slow corner":
4.9 µs at the highest slow tap); settling after a code change was not measured.

**Load.** vref is a tap of the string behind one switch: its output resistance at code 14 is 0.88 MΩ at tt, 1.13 MΩ at slow and 0.80 MΩ at fast
(scratch F: 1 nA drawn from vref moves it by 0.88, 1.13 and 0.80 mV). A DC load current
divides Vref down by that resistance: a 10 MΩ meter would read about 8 % low. Drive a capacitive
load only: 2 pF is what every bench uses and what the specification names (§4). No feedback
loop closes through vref, so a larger capacitance slows the output's settling but does
not touch the amplifier's stability.

**The trim logic's supply.** The decoder uses the kit's standard cells, whose Liberty
is characterised at 1.08 V and up; Gotref's supply goes down to 0.9 V. No timing or
function is taken from the Liberty: the decoder is static, and its function at 0.9 V is
shown on transistors by the trim bench, which drives the pins through 1 kΩ with 50 ns
edges and confirms the selected tap within 1 mV: at slow (ss, 0.9 V, -40 °C) code 4,
400.78 mV (run C).

**The model.** model/gotref_model.sv (module gotref_model: trim[4:0], real vdd, real
temp_c in, real vref and a valid flag out) gives Vref against temperature, supply and trim
code for the chip's simulations (Gotref specification, §5), in Icarus Verilog
(iverilog -g2012). Its parameters come from block simulations at a corner (the model
bench writes them to a file, read with +gotref_params=FILE; without it the model takes
the typical corner's); its agreement with the whole circuit on the extracted core at code
16, -40 to 125 °C in 5 °C steps at the corner's supply (run H, model bench): 0.23 mV at
tt, 0.23 mV at slow and 0.27 mV at fast, at most. valid falls below the supply where the
core runs (0.69 V at tt and fast, 0.75 V at slow, from the block simulations) and when no
single tap is on; vref is then 0. The model covers DC: Vref's value, not its start-up,
settling, PSRR against frequency, noise, loading or mismatch, which are shown here on
transistors only; outside -40 to 125 °C and 0.9 to 1.32 V it extrapolates.

**Power-down.** There is none: Gotref is always on. It comes up by itself from any supply
ramp between 10 µs and 1 ms and from the zero-current state (section 7).

## 11 What was not run, and open items

- The crossings of the specification (§12): see README and doc/crossings.md for the
  present circuit's run of `make crossings`.
- The line and PSRR benches run at code 14, not at each corner's best code.
- Settling after a code change, the trim pins' input current and capacitance, and the
  output resistance over temperature were not measured.
- MOS noise was not checked against a known answer; the noise figures are estimates.
- The bleeder's gate current at fast (section 7) is not answered in the design yet
  (design note "The start-up's bleeder leaks through its gate when fast and hot").
- The supply current over temperature, the start-up's draw and the output resistance come
  from scratch runs (E, F), not from benches of the project.

## 12 Runs

All on 2026-12-25 (UTC), from the project's root, on the present circuit.

| run | command | time | what it gave |
|---|---|---|---|
| A | `signoff sim -j 3 signoff/gotref.toml line psrr startup noise --corner tt,slow,fast --samples 0 --out build/plots/curves` | 11:57-12:02 | line, PSRR, start-up, noise and resistor-check figures and curves |
| B | `signoff sim signoff/gotref.toml tc --corner tt,slow,fast --samples 0` (as `make tc-plot`) | 12:06-12:11 | TC and Vref(T) |
| C | `signoff sim -j 3 signoff/gotref.toml trim loop power icmr branch --corner tt,slow,fast --samples 0 --out build/plots/table` | 12:11-12:22 | trim at each corner, at 27 °C 1.0 V and at the passive crossings; loops; power; input range; branches |
| D | `signoff sim -j 3 signoff/gotref.toml trim --corner tt --samples 30 --out build/plots/mismatch` | 12:22-12:47 | 30 mismatch samples at tt |
| E | scratch: ngspice -b on run C's branch deck of each corner, with 0 V ammeters on the start-up's supply pin and sense node, then inside the start-up on the bleeder's gate, the inverter's PMOS and MR | 12:49-12:53 | supply current over temperature, the start-up's draw |
| F | scratch: ngspice -b on run A's line deck of each corner at its own supply, with 0 and 1 nA drawn from vref | 12:50 | output resistance |
| G | scratch: ngspice -b on the circuit part of the tt noise deck with per-device contributions (1 point a decade, 1 Hz to 1 kHz) | 11:55 | the noise's main contributors |
| H | `make signoff` (`signoff run` on signoff/gotref.toml and signoff/gotref_vcore.toml) | 18:00-18:17 | the verdicts, the model's agreement, the trim logic's figures, the faults; every shared figure equal to runs B and C but the TC at fast, 58.53 against run B's 58.6 ppm/°C: the tc bench now takes Vref(T) from one dc sweep of temperature, not one operating point a temperature (within 1.3 µV of them at the 33 temperatures of 34 where they found the running state: a scratch comparison at ss, 0.9 V, bcs passives) |
| I | `make crossings` (`signoff sim -j 2 benches/crossings.toml icmr loop branch startup trim tc` at the eight crossings; doc/crossings.md) | 17:56-19:00 | every row of those benches at the crossings; TC at ss 0.9 V bcs 49.9, ss 0.9 V wcs 39.5, ff 0.9 V bcs 45.2, ff 0.9 V wcs 24.9, ff 1.32 V bcs 58.5, ff 1.32 V wcs 25.1 ppm/°C |

Runs A and D are the two simulation commands of `make plots`, run B is `make tc-plot`'s.
`make plots` was then run whole (12:51-13:21): its runs gave the same values.csv as runs
A, B and D, and it wrote the same PNGs, byte for byte; the PNGs in doc/ are that run's.
