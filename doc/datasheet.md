# Gotref: 400 mV always-on voltage reference, IHP SG13G2 (datasheet)

This revision's figures come from run R (section 12: `signoff run` of each configuration
in the work tree, 2026-12-26), which judged every row of the specification and of our own
at tt, slow and fast, on the macro as drawn: the core, the
start-up and the output string simulated as extracted from their layouts (capacitance),
and the trim logic as the transistors of its routed netlist (its wiring not extracted;
signoff's table calls such a run "on the schematic", since the standard cells are not
extracted); from run S (`make plots`: the curves, the noise, PSRR at 10 kHz) and run T
(`make crossings`), on the same views, and from run U (the model bench at 0.9 and 1.32 V)
for the model's built-in values. Figures that those runs do not give (the supply
current over temperature, the output resistance, the noise's contributors and the
start-up's split between gate current and channel) were not made again: they are from
scratch runs of a previous circuit (runs A to L, before the blocks were drawn) and are
marked **prev.** where they stand. No figure here comes from the model, except its own
agreement (section 10).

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
  bleeder (section 7);
- a two-pole filter at the output (MIM on the string's top, 3 MΩ of rppd before vref)
  that holds the supply rejection above 30 dB to 1 MHz.

| | typ (tt, 1.0 V, 27 °C) | over the three corners |
|---|---|---|
| Vref, trimmed | 401.8 mV (code 14) | 400.8 to 401.8 mV at each corner's own supply and temperature |
| TC, box, -40 to 125 °C, trimmed at 27 °C | 18.5 ppm/°C | 18.5 to 63.1 ppm/°C |
| supply current at 1.0 V, 27 °C | 2.34 µA (2.34 µW) | |
| line, 0.9 to 1.32 V | 0.17 %/V | 0.15 to 0.24 %/V |
| PSRR at 1 kHz / least from 1 kHz to 1 MHz, 2 pF | 60.5 / 34.6 dB | 54.0 to 60.5 / 34.4 to 35.3 dB |
| start-up, 10 µs / 1 ms ramp | 79.9 / 0 µs | 47.2 to 115.4 / 0 µs |
| output noise, 0.1 to 10 Hz (.noise, estimate) | 105.8 µV rms | 105.7 to 111.0 µV rms |
| macro, drawn whole | 255.2 x 293.7 µm (74,957 µm²) | core 196.5 x 199.7 µm, string 126.6 x 66.2, start-up 41.2 x 44.7, trim logic 44.0 x 44.0 |

## 2 Pins and outline

From the top subcircuit (spice/gotref.spice), port order `vdd vss trim4 trim3 trim2 trim1
trim0 vref`, the specification (§1, §3, §4), and the macro's abstract layout/gotref.lef
(written by layout/gotref.py with the GDS; coordinates in µm from the macro's lower left
corner). The macro is 255.2 x 293.7 µm (74,957 µm², within the 0.08 mm² of Gotref
architecture, §5), class BLOCK, origin 0 0.

| pin | direction | layer and place on the edge | function |
|---|---|---|---|
| vdd | supply | the inner ring (Metal4 sides 2 µm wide along the bottom and top, Metal5 sides 2 µm wide up the west and east, from 3 µm inside the edge); on the edge a Metal4 stub, 1.0 µm, west side, y 156.4 to 157.4 | 0.9 to 1.32 V; the core, the start-up, the string's switches and the trim decoder all run from it |
| vss | ground | the outer ring (Metal4 along the bottom and top, Metal5 up the west and east, 2 µm wide, on the edge), over a p+ substrate tie | ground of every block; substrate |
| trim4 .. trim0 | input, static CMOS | Metal3, 0.2 µm wide, west edge: trim4 at y 238.29, trim3 237.33, trim2 236.37, trim1 235.41, trim0 234.45 (0.96 µm apart) | the trim code, trim4 the most significant bit; inputs of the kit's standard cells (sg13g2 stdcell) powered from vdd and vss. Code k connects tap k to vref; 400 mV sits near code 14 at tt, 27 °C |
| vref | output, high impedance | Metal3, 0.3 µm wide, top edge, x 201.7 to 202.0 | 400 mV after trim; a tap of the rppd string behind one NMOS switch and the filter's 3 MΩ (RF): drives a capacitive load (2 pF, the monitor's comparator), no DC load (section 10) |

Inside the rings, the core (gotref_vcore, 196.5 x 199.7 µm) sits at the bottom left, a
band of Metal2 tracks above it, and above the band, from west to east, the routed trim
block (44.0 x 44.0 µm), a channel of 32 tap lines, the output string (126.6 x 66.2 µm) and
the start-up (41.2 x 44.7 µm). The LEF lists the macro's metal on Metal1 to TopMetal1 as
obstruction (merged shapes, on a 5 nm grid); it holds no TopMetal2. Placing it: see
section 10.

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
mismatch run; typ is tt. View: **X** = the drawn core, start-up and output string
extracted, the trim logic as the transistors of its routed netlist (the whole macro on
transistors); **S** = a scratch ngspice run of a bench's deck, not a bench of the project,
of the previous circuit. Runs: section 12 (A to L of earlier circuits, marked **prev.**).

| parameter | conditions | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| Vref, trimmed at the corner's own supply and temperature | best code, confirmed by a transient through the trim pins | 400.79 (slow, code 7) | 401.83 (code 14) | 401.83 (tt) | mV | X | R, trim |
| error of that trimmed Vref from 400 mV | as above | 0.198 (slow) | 0.458 | 0.458 (tt) | % | X | R, trim |
| the same on the extracted macro, trimmed through its pins | as above, signoff/gotref_macro.toml | 0.198 (slow, code 7) | 0.458 (code 14) | 0.458 (tt) | % | extracted macro | R, macro |
| trimmed error, 30 mismatch samples | 27 °C, 1.0 V, each sample at its best code; tt, and ss and ff each with bcs and wcs passives | 0.0004 (ss, bcs, sample 15) | 0.284 (tt, median) | 0.549 (ss, bcs, sample 28, code 4) | % | X | R, trim |
| code chosen, 30 mismatch samples | as above | 2 (ss, bcs) | 13 (tt, median) | 28 (ff, wcs) | | X | R, trim |
| Vref untrimmed at code 14, 30 mismatch samples | as above; mean ± 3σ | 346.4 (ff, wcs: 361.1 - 14.8) | 402.3 ± 14.9 (tt) | 461.1 (ss, bcs: 446.1 + 15.0) | mV | X | R, trim |
| Vref untrimmed at code 14, process and passives | 27 °C, 1.0 V; ss/ff each with bcs and wcs passives | 360.74 (ff, wcs) | 401.85 | 445.70 (ss, bcs) | mV | X | R, trim |
| the untrimmed band inside the trim's reach: mean - 3σ above 339.3 mV (code 31) and mean + 3σ below 468.6 mV (code 0) | 30 mismatch samples at ss and ff, each with bcs and wcs passives; the least room at each end | 6.9 (ff, wcs, at the foot) | | 7.5 (ss, bcs, at the top) | mV | X | R, trim |
| code chosen at those process and passive crossings | 27 °C, 1.0 V | 4 (ss, bcs) | 14 | 25 (ff, wcs) | | X | R, trim |
| trim range, tap 0 to tap 31 | corner's own supply and temperature | 322.9-439.2 (fast) | 345.6-470.2 | 370.6-504.2 (slow) | mV | X | R, trim |
| tap step error against the mean step | the string alone, 30 mismatch samples at tt | | | 0.025 | LSB | extracted string | R, rdac |
| TC, box method | -40 to 125 °C in 5 °C steps, trimmed at 27 °C | 18.48 (tt) | 18.48 | 63.10 (fast) | ppm/°C | X | R, tc |
| Vref(T) span, max - min | as above | 1.22 (tt) | 1.22 | 4.18 (fast) | mV | X | R, tc |
| TC, box method, at the crossings | ss 0.9 V and ff 0.9 / 1.32 V, each with both passive corners; trimmed at 27 °C | 38.3 (ss, bcs) | | 66.1 (ff, -40 °C, 1.32 V, wcs) | ppm/°C | X | T, tc |
| line sensitivity | 0.9 to 1.32 V, code 14 | 0.146 (fast) | 0.173 | 0.240 (slow) | %/V | X | R, line |
| PSRR at 1 kHz | code 14, 2 pF | 54.0 (slow) | 60.5 | 60.5 (tt) | dB | X | R, psrr |
| PSRR at 10 kHz | code 14, 2 pF | 49.3 (fast) | 50.9 | 56.8 (slow) | dB | X | R, psrr |
| least PSRR, 1 kHz to 1 MHz | code 14, 2 pF (at 148 to 170 kHz) | 34.4 (fast) | 34.6 | 35.3 (slow) | dB | X | R, psrr |
| start-up, 10 µs ramp | supply crossing 0.9 V to Vref within 1 % of final; worst of a first power-up, one after 20 µs off, one after 2 ms off | 47.2 (fast) | 79.9 | 115.4 (slow) | µs | X | R, startup |
| start-up, 1 ms ramp | as above | 0 | 0 | 0 | µs | X | R, startup |
| start-up from the zero state | supply up, gate lines and sense node at vdd; from release | 81.5 (fast) | 137.6 | 194.2 (slow) | µs | X | R, startup |
| phase margin, amplifier loop | 2 pF on vref | 70.6 (tt) | 70.6 | 73.5 (slow) | ° | X | R, loop |
| phase margin, R2 loop of ctat | | 77.7 (slow) | 81.9 | 89.8 (fast) | ° | X | R, loop |
| phase margin, follower loop of ctat | | 90.2 (tt) | 90.2 | 98.1 (fast) | ° | X | R, loop |
| amplifier input range margin | operating common mode inside the input range | 70.5 (fast) | 83.9 | 86.3 (slow) | mV | X | R, icmr |
| supply current (and power) | 1.0 V, 27 °C, settled, the routed trim block included | | 2.336 | | µA (µW) | X | R, power |
| supply current over temperature | corner's own supply, -40 to 125 °C, code 14 (**prev.**) | 2.00 (slow, -40 °C) | 2.20 (27 °C) | 3.23 (fast, 125 °C) | µA | S | E |
| least branch current | -40 to 125 °C in 5 °C steps, code 14, the sink MS included | 110.6 (slow) | 123.2 | 136.2 (fast, MS) | nA | X | R, branch |
| start-up's draw once up (its supply pin and the sense copy) | the most over -40 to 125 °C, code 14 | 29.3 (slow) | 50.4 | 161.5 (fast) | nA | X | R, branch |
| output resistance at vref | operating point, 1 nA drawn, code 14, before the output filter (**prev.**; RF adds 3.0 MΩ) | 0.80 (fast) | 0.88 | 1.13 (slow) | MΩ | S | F |
| output noise density at 1 kHz | .noise, code 14, 2 pF (an estimate) | 1.93 (tt) | 1.93 | 1.99 (fast) | µV/√Hz | X | S, noise |
| output noise, 0.1 to 10 Hz | as above | 105.7 (fast) | 105.8 | 111.0 (slow) | µV rms | X | S, noise |
| output noise, 10 Hz to 100 kHz | as above | 209.9 (slow) | 218.3 | 235.8 (fast) | µV rms | X | S, noise |
| model agreement: largest \|model - whole circuit\| | code 16, -40 to 125 °C in 5 °C steps, corner's supply | 0.368 (slow) | 0.436 | 0.561 (fast) | mV | model against X | R, model |
| the same, the model with its built-in values (no parameter file) | as above, tt process; 0.9, 1.0 and 1.32 V | | 0.436 (1.0 V); 0.485 (0.9 V), 0.498 (1.32 V) | | mV | model against X | R, U, model |

Not run: the line and PSRR benches at each corner's
best code (they run at code 14); settling after a code change; the start-up at supply
ramps other than 10 µs and 1 ms; the trim pins' input current and capacitance.

## 5 Curves

Each PNG below is written by a script of the project from the runs named, and is
committed with its generator: `make plots` (Makefile, run S) runs tc-plot, then the line,
psrr, startup and noise benches at the three corners and the trim bench over 30 mismatch
samples at tt, then benches/plots.py; `make tc-plot` draws Vref(T) by benches/tc_plot.py;
`make layout` draws the layout pictures. Every curve is of the view X of section 4 (the
drawn blocks extracted, the trim logic routed).

**Vref(T), trimmed at 27 °C** (tc bench, run S, the same figures as run R; doc/vref_tt.png,
benches/tc_plot.py). tt is a bow that peaks near 30 °C, 1.22 mV from top to bottom; slow
stays within 0.5 mV to about 15 °C and falls 3.2 mV to 110 °C; fast rises 4.2 mV from -40
to 70 °C and falls 0.7 mV from there. The slow and fast curves tilt opposite ways: MN_C's V_GS
slope is 2 % steeper at ss and 5 % shallower at ff than at tt (scratch dc sweeps of one
2u/8u unit), and one set of weights shares the two tilts out (design note "The trim's
reach missed the process crossings"). tt and slow turn up by 0.6 and 0.5 mV above 110 °C,
a leak that grows with temperature and is not traced yet. It is not the S-shape of a fully
corrected reference: the curvature term works and has the right sign, but its size is
short of the bow, and a larger one, with one set of weights and one trim, tilts some
corner by more than the bow it removes (design note "Vref(T) is a bow, not an S", six
attempts).

![Vref(T) at tt, slow and fast](vref_tt.png)

**Vref against supply** (line bench, run S; doc/line.png, benches/plots.py). Code 14 at
every corner, so the three curves sit at 401.7, 431.0 and 375.7 mV at 0.9 V; each is drawn
as its change from its value at 0.9 V.

![Vref against supply](line.png)

**PSRR against frequency** (psrr bench, its AC sweep, run S; doc/psrr.png,
benches/plots.py). Code 14, 2 pF. Flat to a few kHz: the gate lines are held
vdd-referenced and the amplifier is compensated by a shunt capacitor at its first stage,
so ripple stays off every V_SG without loop gain (design note "PSRR lost through the
Miller capacitor"). Above 10 kHz the gate lines leave vdd (design note "PSRR above 10 kHz:
the gate lines leave vdd") and the output filter (CF on the string's top, RF into 2 pF)
takes over: the least from 1 kHz to 1 MHz is 34.6 / 35.3 / 34.4 dB at 170 / 148 / 170 kHz
(tt / slow / fast), and the curves rise again above.

![PSRR against frequency](psrr.png)

**Start-up** (startup bench, run S; doc/startup.png, benches/plots.py). The first
power-up of each ramp at each corner, its best code on the pins; dashed: the supply.
The legend gives the settling that the row judges (from the supply crossing 0.9 V; 0 when
Vref is already within 1 % when the slow ramp crosses 0.9 V). The bench also runs a
power-up after 20 µs and after 2 ms off and the zero state (section 4), not drawn.

![Start-up from 10 us and 1 ms ramps](startup.png)

**Trim over the mismatch run** (trim bench, 30 samples at tt, run S; doc/trim_mismatch.png,
benches/plots.py). Top: each sample's error from 400 mV at its best code, confirmed by a
transient through the trim pins, against the 0.75 % row. Bottom: the code chosen.

![Trimmed error and codes over 30 mismatch samples](trim_mismatch.png)

**Output noise density** (noise bench, run S; doc/noise.png, benches/plots.py): an
estimate from .noise (section 8).

![Output noise density](noise.png)

**Layout** (doc/gotref.png, doc/gotref_vcore.png, doc/gotref_startup.png,
doc/gotref_rdac.png, written by `make layout` from layout/gotref.py and the blocks'
scripts). The macro: the core at the bottom left, the band of Metal2 tracks above it, and
above the band the routed trim block, the tap channel, the string and the start-up,
inside the vdd ring and the vss ring (section 2). The core: resistor arrays at the bottom
under the two MIM capacitors, ptat rows and the amplifier's load on the left; ctat, the
mirror, the input pair and the vg master on the right; a channel of Metal3 columns
between them. The start-up under its sense capacitor. The string along the bottom with CF over its west
end, its switches in one row above it, and RF above them under the gate bus. DRC 0 errors and LVS match for each (run R).

![the macro](gotref.png)

![gotref_vcore layout](gotref_vcore.png)

![gotref_startup layout](gotref_startup.png) ![gotref_rdac layout](gotref_rdac.png)

## 6 Supply current: 1.2 µA in the specification, 2.3 µA here

The specification asks for "about 1.2 µA" (§1) and at least 100 nA in each branch, so that
junction and gate leakage at 125 °C stay small beside it (§3). Both can't hold at every
corner. The core carries 8.17 units of the PTAT current I_P (the two PTAT branches, the
amplifier's tail of two units, its second stage, and the copies into MN_C, MN_K and, 1.17
units, the string) and 4.62 units of the CTAT current I_C (the vgc master with
MH1, the R2 loop's copy, MN_C2's copy of 1.5 units, which keeps the sink MS above 100 nA,
and 1.12 units into the string), besides the start-up's bleeder and the trim logic's leakage (the routed decoder of 45 cells, no buffer: 504 nA at ff, 1.32 V, 125 °C and 1.85 nA at tt, code 14, scratch operating points of the routed netlist's cells, schematic; design note "The flow's fan-out buffers in the trim decoder"). 1.2 µA over some
fourteen branch currents is about 86 nA a branch before any spread; and a branch's current
moves with the corner: the PTAT-fed ones fall to about 0.71 of their typical value at slow,
-40 °C, the CTAT-fed ones to about 0.6 at fast, 125 °C (Gotref architecture, §3). Each
branch is therefore sized to clear 100 nA at its own worst corner, which puts the typical
supply current at 2.3 µA.

Measured (run R, the routed trim block included; the supply current over temperature **prev.**, scratch E):

| | tt | slow | fast |
|---|---|---|---|
| supply current at 1.0 V, 27 °C (power bench) | 2.336 µA | | |
| supply current at the corner's own supply, -40 to 125 °C (**prev.**, scratch E) | 2.05 to 2.50 µA (2.20 at 27 °C) | 2.00 to 2.34 µA | 2.23 to 3.23 µA |
| least branch current, -40 to 125 °C (branch bench) | 123.2 nA | 110.6 nA | 136.2 nA (MS) |
| PTAT branch (each of two) | 123.6 | 111.0 | 139.0 |
| amplifier tail, each half | 123.3 | 110.7 | 138.7 |
| amplifier second stage | 123.2 | 110.8 | 138.1 |
| MN_C (I_P) / MN_K (I_P) | 123.2 / 123.5 | 110.6 / 110.9 | 138.6 / 138.8 |
| MH1 and the vgc master / R2 (I_C) / MN_C2 (1.5 I_C) | 164.1 / 167.8 / 247.3 | 171.8 / 175.8 / 259.5 | 156.8 / 160.3 / 235.6 |
| the sink MS (at its own source port, ms_s) | 172.9 | 202.6 | 136.2 |
| a·I_P copy into the string / b·I_C copy | 143.4 / 185.7 | 128.9 / 194.6 | 160.8 / 177.2 |

(Branch currents in nA, each the least over -40 to 125 °C in 5 °C steps, read at the
drawn core's ports.) Not read by any bench: RDA, whose current is a difference of r and rt
by design, and RDB (about 105 nA at slow, -40 °C, worked out from node voltages; design note
"The trim budget"). The power row (2.5 µW at 1.0 V, typical, 27 °C) holds with 2.34 µW. Any
branch saved is current won back; the present design spends its margin on the 100 nA
floor, as the specification's §3 asks.

## 7 Start-up

The start-up senses the core through one copy of vg into a sense node (isense, on CS,
a 40 x 40 µm MIM), which a bleeder pulls low whenever the core carries no current: MB,
twelve 0.15u/40u NMOS in series with their gates at vdd (drawn as a serpentine under CS;
the schematic's one 0.15u/480u device before the block was drawn). While the node is low,
a skewed inverter turns on the kick: MS pulls vg, MDA/MDB pull dp so that the amplifier
takes over, and an always-off twin of MDA/MDB sits on dn. Once the core runs, its sense
copy holds the node at vdd against the bleeder, the kick is off, and the bleeder is what
the start-up draws (design note "The start-up did not fire from the zero state").

What it costs once up (run R, branch bench, startup_idle_na: the start-up's supply pin
plus its sense copy, the most over -40 to 125 °C on the running state): 50.4 / 29.3 /
161.5 nA at tt / slow / fast (50.2 / 31.4 / 228.4 nA with the one-device bleeder, run J),
against the 20 nA of our own row startup_once_up (Gotref design review, R17), which stands
on the pending list as unmet after three recorded attempts (design note "The start-up
drew tens of nA once the reference was up": the best of them drew 0.7 / 0.13 / 7.4 nA but
did not start after 2 ms off at tt with the 1 ms ramp, so it was not kept). The drawn
block alone (run R, signoff/gotref_startup.toml, sense node held at vdd): it sinks at most
45.0 / 28.4 / 85.1 nA from the sense node, within the 100 nA that the sense copy gives at
least. The split between gate current and channel, measured on the previous circuit with
the one-device bleeder (**prev.**, scratch E, ammeters on the start-up's supply pin and its
sense node, -40 to 125 °C):

| once up, -40 to 125 °C, code 14 (**prev.**, one 0.15u/480u bleeder) | tt (1.0 V) | slow (0.9 V) | fast (1.32 V) |
|---|---|---|---|
| the start-up's supply pin: the bleeder's gate current (the inverter and MR add under 2 nA) | 5.4 to 15.9 nA | 0.9 to 2.7 nA | 75.8 to 230.4 nA |
| the sense copy into the sense node, taken by the bleeder's channel | 44.9 to 22.7 nA | 30.5 to 18.0 nA | 69.7 to -2.1 nA |
| together, what the start-up costs | 38.5 to 50.2 nA | 20.6 to 31.4 nA | 145.5 to 228.4 nA |

(The sense copy's current falls from -40 to 125 °C; at fast, 125 °C it was negative: the
bleeder's gate current then fed the node and its channel sank nothing.) The
specification asks for a start-up that draws no current once the reference is up (§3).
This one draws its bleeder, the price of starting from the zero state (Gotref design
review, R14); at fast most of it was the bleeder's gate current through thin oxide (design
note "The start-up's bleeder leaks through its gate when fast and hot"); the split of the
drawn twelve-device bleeder was not measured.

Shown (run R, startup bench, every corner): 10 µs and 1 ms supply ramps, a power-up after
20 µs and after 2 ms off, and the zero state with the supply up; every power-up's final
Vref within 0.75 % of 400 mV at the corner's best code (400.2 to 401.3 mV). The slow
ramp settles before the supply reaches 0.9 V at every corner. Settling from 0.9 V, 10 µs
ramp (first / 20 µs off / 2 ms off): 79.9 / 46.2 / 60.5, 115.4 / 51.6 / 65.1 and 47.2 /
46.7 / 47.2 µs at tt / slow / fast; from the zero state 137.6 / 194.2 / 81.5 µs. The zero
state at slow has 5.8 µs to spare: the kick frees vg at about 47 µs, but vgc, held at vdd
with it, is not kicked and falls only from about 110 µs, so the CTAT side starts late
(design note "The zero state's .ic was not held under KLU", which also gives 179.0 µs for
the same case under ngspice's default solver); a kick on vgc is the next step. The output
filter (RF into 2 pF, 6 µs) adds some 30 µs to each.

## 8 Output noise (estimate)

ngspice has no periodic noise analysis; Gotref is static (no clock), so the output noise is
taken from a small-signal .noise run about the operating point. It is an estimate: the
noise of the model cards (thermal, shot and flicker of PSP; thermal and flicker of r3_cmc
for rppd), at code 14, 2 pF on vref, no load (run S, noise bench, benches/noise.sp, the
drawn blocks extracted; ngspice's default solver, as it runs no .noise under KLU):

| | tt | slow | fast |
|---|---|---|---|
| density at 1 Hz | 49.3 µV/√Hz | 51.7 | 49.2 |
| density at 1 kHz | 1.93 µV/√Hz | 1.96 | 1.99 |
| density at 100 kHz | 0.16 µV/√Hz | 0.13 | 0.17 |
| integrated, 0.1 to 10 Hz | 105.8 µV rms | 111.0 | 105.7 |
| integrated, 10 Hz to 100 kHz | 218.3 µV rms | 209.9 | 235.8 |

The integrals are ngspice's (onoise_total of a .noise run over each band, in V rms); at tt
they agree within 2.1 % with the square root of a trapezoid integral of the printed
density curve, ten points a decade (103.6 and 219.5 µV rms, a one-off numpy integral of run
S's curve). The
previous circuit, with source-side units of a quarter of today's area, gave 182 and 363
µV rms at tt (run A, **prev.**).

The density falls as 1/√f up to about 10 kHz: flicker noise dominates. On the previous
circuit (run G, **prev.**: ngspice's per-device contributions at 1, 10, 100 Hz and 1 kHz,
tt) 92 % of the output noise power at 1 to 100 Hz, and 87 % at 1 kHz, came from four PMOS
devices of 2 µm length, the source-side halves of composite units, almost all of it
their flicker noise: MP1's unit in ptat (about 42 %), the R2 loop's copy on vgc (24 %),
the b·I_C copy into the string (18 %) and the a·I_P copy (8 %); those units are now 8u/4u,
four times the area, and the noise fell by about half, as flicker noise with the square
root of the area. The split was not measured again; with MN_C at 2u/8u the CTAT voltage
is smaller and its gain into Vref larger, and the noise rose by about 14 % against the
circuit before it (92.9 µV rms at tt, run N, **prev.**). 105.8 µV rms from 0.1 to 10 Hz
is 0.026 % of 400 mV (about 0.7 mV peak to peak); the specification sets no noise limit.

**The resistor check.** Before the figures above are trusted, the same deck checks that the
kit's poly resistor makes thermal noise in .noise: one rppd resistor (0.5u x 100u) apart
from the circuit, from node ra to ground, fed by a current source (run S, every corner):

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
- Every branch carries at least 100 nA at every corner (110.6 nA least, MN_C at slow, run R), so that a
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
- At fast, 125 °C the start-up's bleeder sank nothing in the previous circuit (its gate
  current outweighed its channel); the core also starts from its own leakage there: with
  the start-up's pull-down left open (the planted fault) it still settles in 104.9 µs from
  the zero state (run R). That gate current is the one place where thin oxide costs
  supply current: the bleeder (then one 0.15u/480u, gate at vdd) drew 76 to 230 nA through
  its oxide at fast; the start-up, now with twelve 0.15u/40u in series, costs 161.5 nA
  there (section 7).

**The single threshold.** Only the kit's sg13_lv devices are used (§3): one threshold
flavour, which moves with process and sets every V_GS. At 0.9 V, ss, -40 °C a PMOS V_SG
is 0.40 to 0.45 V and a composite copy needs 0.2 V, so every device runs in weak
inversion, and channel length is the knob for each V_GS (NMOS V_TH about 0.20 V at
10 x 10 µm, 0.50 V at 0.13 µm).
- Composite (self-cascode) units, 4u/2u under 16u/0.5u, give a cascode's output
  resistance from one threshold flavour, by length alone, in 0.2 V of headroom; every gate-line master is the same
  unit as its copies (Gotref design review, R2), so copies track supply: line 0.15 to 0.24 %/V (run R).
- The amplifier's input common mode: PTAT loads put dp and dn at 0.077 V at slow, so the
  PMOS input pair stays inside its range at 0.9 V, -40 °C with 86.3 mV to spare (run R).
- Tap switches are NMOS with vdd on the selected gate: a PMOS switch with only the tap
  voltage on its gate does not turn on at slow (3 GΩ to 137 MΩ; design note "PMOS tap
  switches do not turn on at the slow corner").
- MN_C is eight units of 2u/8u: its threshold's process spread is most of the untrimmed
  spread, and at zero TC a threshold shift d moves Vref by Vref d / V_G0 whatever the
  weights (V_G0 its V_GS extrapolated to 0 K). A long device moves least for its V_G0
  (+8.1 / -7.8 % at ss / ff, against +11.9 / -10.3 % at 0.5u/0.13u: design note "The
  trim's reach missed the process crossings"): 360.7 to 445.7 mV at code 14 over the
  process and passive crossings, 346.4 to 461.1 mV as mean ∓ 3σ of 30 mismatch samples
  there, inside the 339.3 to 468.6 mV that codes 31 and 0 bring within 0.75 % (run R).
  Its drain is set by the helper MH1's V_GS, not by the supply (design note "Taps moved
  16 mV after the R2 loop's helper changed").

**The wide temperature range.** From -40 to 125 °C V_T grows 1.7-fold, and every
weak-inversion current and gate-source voltage moves with it.
- rppd (+170 ppm/K) everywhere, not rhigh (-2300 ppm/K): with rhigh the PTAT branches would
  swing 0.67 to 1.67 times their typical current over the range, with rppd 0.78 to 1.31
  times; rppd matches three times better; Vref is resistor ratios times voltages, so the
  resistors' own TC cancels to first order (Gotref architecture, §1).
- The PTAT pair shares one n-well at vdd: I_P = V_T·ln8/R1 without the slope factor n(T).
- Each branch is sized by its worst factor over the range plus 10 % (section 6).
- The weights of the two copies into the string (1.17 : 1.12 units) and the fraction of r
  (0.75) were chosen on tt, slow and fast at once, not at tt (Gotref design review, R12): 18.5 to
  63.1 ppm/°C (run R; the slow and fast curves tilt opposite ways, section 5).
- The curvature term r = n·V_T·ln(8·I_P/I_C) is convex and enters I_C through MN_C's
  source, as the reference paper does; without it the cold end falls 0.7 to 1.7 mV further
  (design note "The curvature copy did no useful work"). It is short of the bow, so the
  curve is a bow, not an S; making it larger spreads the linear TC over the threshold and
  passive corners (design note "Vref(T) is a bow, not an S").
- The start-up is shown at both temperature ends, from both ramps and the zero state.

## 10 Integration notes

**Placing the macro.** Read layout/gotref.lef with the kit's technology LEF (it loads in
OpenROAD as one BLOCK master with eight pins; a read of the kit's sg13g2_tech.lef and
this LEF, 2026-12-26). The abstract blocks Metal1 to TopMetal1 over the whole outline,
with 0.3 µm clear around each pin shape, so the chip's routes keep off vref, isum and the
gate lines inside (the core's nodes are high-impedance: vref alone sits behind 3 MΩ);
TopMetal2 is free above it, and the macro holds none. Join vdd and vss to the chip's grid
on the rings (vdd: the inner ring, 3 to 5 µm inside the edge; vss: the outer ring, on the
edge), on Metal4 across the bottom and top or Metal5 up the sides, anywhere along them;
the west vdd stub on Metal4 is there for a plain side connection. The trim pins and vref
end on the edge on Metal3, 0.2 and 0.3 µm wide; vref's route to the comparator should be
short and shielded, as its load is capacitive only (below). The macro's GDS is
built by `make layout` (build/layout/gotref.gds; it is not kept in the repository). A p+
substrate tie runs under the vss ring; LU.b (N+ active to a substrate tie) is 6.41 µm at
most inside the macro (Gotref specification, §13; `make rules`).

**Trim.** At 27 °C and 1.0 V, find the code whose Vref is nearest 400 mV and hold it on
trim4..trim0; that is what the trim bench does (all 32 taps in one operating point, then a
transient through the pins at the chosen code). Codes rise by about 4 mV a step (4.02 mV at tt, 3.75 mV at
fast, 4.31 mV at slow, at the corner's own supply and temperature, run R), so the best code lies within half a step, about 2 mV (0.5 %),
of 400 mV. Typical parts trim near code 14; over process, both passive corners and 30
mismatch samples at each the codes chosen ran from 2 to 28 (run R; 4 to 25 at the process
and passive crossings without mismatch). A part trims into 0.75 % if its Vref at code 14
lies between 339.3 mV (code 31) and 468.6 mV (code 0): the mean ∓ 3σ of the mismatch run
keeps 6.9 mV inside at ff with wcs passives and 7.5 mV at ss with bcs (run R). Vref must be read without loading
it (below): through the monitor's own comparator or a buffer, not a meter of 10 MΩ.
The trim pins are static; tie them or drive them from a register held through the
sleep state. A change of code moves Vref to the new tap behind a switch of up to about
2.5 MΩ into 2 pF (design note "PMOS tap switches do not turn on at the slow corner":
4.9 µs at the highest slow tap). Settling after a code change was not measured as a
time; on the extracted macro (run R, macro bench) a change from code 0 to the chosen code
left vref within 0.05 mV of its tap 80 µs later, at every corner.

**Load.** vref is a tap of the string behind one switch and the output filter's RF: its
output resistance at code 14 was 0.88 MΩ at tt, 1.13 MΩ at slow and 0.80 MΩ at fast before
the filter (**prev.**, scratch F: 1 nA drawn from vref moved it by 0.88, 1.13 and 0.80 mV);
RF adds its 3.0 MΩ (2.7 to 3.3 MΩ over the passives), so about 3.9 MΩ at tt (not measured
again). A DC load current divides Vref down by that resistance: a 10 MΩ meter would read
about 28 % low. Drive a capacitive load only: 2 pF is what every bench uses and what the specification names (§4). No feedback
loop closes through vref, so a larger capacitance slows the output's settling but does
not touch the amplifier's stability. The filter's 6 µs (RF into 2 pF) is in every
start-up figure of section 7.

**The trim logic's supply.** The decoder uses the kit's standard cells, whose Liberty
is characterised at 1.08 V and up; Gotref's supply goes down to 0.9 V. No timing or
function is taken from the Liberty: the decoder is static, and its function at 0.9 V is
shown on transistors by the trim bench, which drives the pins through 1 kΩ with 50 ns
edges and confirms the selected tap within 1 mV: at slow (ss, 0.9 V, -40 °C) code 7,
400.79 mV (run R), the routed netlist's transistors.

**The model.** model/gotref_model.sv (module gotref_model: trim[4:0], real vdd, real
temp_c in, real vref and a valid flag out) gives Vref against temperature, supply and trim
code for the chip's simulations (Gotref specification, §5), in Icarus Verilog
(iverilog -g2012). Its parameters come from block simulations at a corner: the model
bench writes them to a file, read with +gotref_params=FILE. Without a file the model
takes its built-in values, the bench's file at tt written into the model by
model/defaults.py (`make model-defaults`); the row model_builtin_current fails once they
and a fresh run of the bench at tt differ by more than 0.01 mV of Vref. Its agreement
with the whole circuit on the drawn blocks at code 16, -40 to 125 °C in 5 °C steps (model
bench): with the corner's file at the corner's supply, 0.44 mV at tt, 0.37 mV at slow and
0.56 mV at fast, at most (run R; run U gave the same); with the built-in values and no
file, 0.44 mV at tt and 1.0 V (run R), 0.49 mV at 0.9 V and 0.50 mV at 1.32 V at the
typical process (run U). The built-in values are the typical corner's only: against the
slow and fast circuits they are 30.9 and 29.4 mV off (run U), so a simulation at those
corners passes the corner's file. valid falls below the supply where the core runs (0.69
V at tt, 0.74 V at slow, 0.66 V at fast, from the block simulations of run U) and when
no single tap is on; vref is then 0. The model covers DC: Vref's value, not its
start-up, settling, PSRR against frequency, noise, loading or mismatch, which are shown
here on transistors only; outside -40 to 125 °C and 0.9 to 1.32 V it extrapolates.

**Power-down.** There is none: Gotref is always on. It comes up by itself from any supply
ramp between 10 µs and 1 ms and from the zero-current state (section 7).

## 11 What was not run, and open items

- The crossings of the specification (§12): see README and doc/crossings.md for the
  present circuit's run of `make crossings` (run T) and what it missed.
- The trim block's wiring is not extracted: its cells are simulated as the kit's SPICE of
  the routed netlist; the macro's joining wires (the track band, the tap channel, the
  rings) are extracted only in the macro's own row (signoff/gotref_macro.toml), not in the
  benches of signoff/gotref.toml, which simulate the blocks' extractions joined by ideal
  nets. Wire resistance is extracted nowhere (capacitance only).
- The line and PSRR benches run at code 14, not at each corner's best code.
- Settling after a code change as a time, the trim pins' input current and capacitance,
  and the output resistance over temperature were not measured; the output resistance
  with the filter was not measured at all (section 10).
- MOS noise was not checked against a known answer; the noise figures are estimates.
- The start-up's draw once up (section 7): our own row startup_once_up (20 nA) is unmet
  and on the pending list.
- The zero-state start-up at slow keeps 5.8 µs of its 200 µs (section 7): vgc is not kicked.
- TC: the slow and fast curves tilt opposite ways (section 5), 56.4 and 63.1 ppm/°C
  against 18.5 at tt, within the stretch (80) but not the 40 that Gotref architecture, §3
  aims at; tt and slow turn up above 110 °C, not traced.
- The supply rejection is mended at the output; inside the core the gate lines still
  carry supply ripple above 10 kHz (design note "PSRR above 10 kHz").

## 12 Runs

Runs R to U on 2026-12-26 (UTC), on the macro as drawn with MN_C at 2u/8u; runs M to Q
earlier that day, on the circuit before (MN_C 0.5u/0.13u), and runs J to L, with the
start-up and the output string still schematic, are **prev.**; runs A to I on 2026-12-25,
on an earlier circuit (**prev.**); all from the project's root.

| run | command | time | what it gave |
|---|---|---|---|
| R | `signoff run` on signoff/gotref.toml, gotref_macro.toml, gotref_rdac.toml, gotref_startup.toml and gotref_vcore.toml in the work tree (the commands of `make test` after the tests) | 18:59-19:23 | every row's figure at tt, slow and fast, the verdicts, the faults |
| S | `make plots` (tc-plot, then `signoff sim -j 3` of line, psrr, startup and noise at tt, slow and fast and of trim over 30 mismatch samples at tt, then benches/plots.py) | 19:26-19:56; its last step, benches/plots.py, again at 19:57 (it had stopped on the trim bench's new run folders of other passives at tt; it now reads the mismatch row's own) | the curves of section 5, the noise, PSRR at 10 kHz |
| T | `make crossings` (`signoff sim -j 2 benches/crossings.toml icmr loop branch startup trim tc` at the eight crossings; doc/crossings.md) | 18:59-19:39 | every row of those benches at the crossings |
| U | `signoff sim -j 3 signoff/gotref.toml model --corner tt,slow,fast --samples 0`, and scratch `signoff sim signoff/gotref.toml model --corner tt --samples 0 --at vdd=0.9,1.32` | 19:26-19:27 | the built-in values against the slow and fast circuits and at 0.9 and 1.32 V; vdd_min |
| M (prev.) | `bash .ci/run` on a clean clone with an empty HOME | 06:32-06:40 (8 min) | the figures of the circuit before |
| N to Q (prev.) | `make plots`, `make crossings`, the model bench at three corners and at 0.9 / 1.32 V | 06:13-15:47 | the same, for the circuit before |
| J (prev.) | `bash .ci/run` on a clean clone, the start-up and string schematic | 03:28-03:50 (22 min) | the figures marked run J |
| K (prev.) | `make crossings` with `signoff sim -j 4` | 02:44-03:18 | the crossings before the blocks were drawn |
| L (prev.) | `make tc-plot` | 02:08-02:11 | Vref(T) before the string was drawn |


| run (prev.) | command | time | what it gave |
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

Runs A and D were the two simulation commands of `make plots` on 2026-12-25 and run B
`make tc-plot`'s; the PNGs in doc/ are now run S's.
