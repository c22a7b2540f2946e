# PSRR lost through the Miller capacitor (amplifier compensation)

**Symptom.** With the curvature path of design review R11 in place, the whole circuit's
PSRR at 1 kHz (schematic, code 13, scratch ac runs) read 35.6 dB at tt and 34.3 dB at ss,
0.9 V, -40 C, under the 35 dB row; the a*I_P copy moved 9 %/V at 1 kHz while its dc line
was 0.3 %/V. A 48 x 48 um Miller capacitor (for phase margin) made it 3 dB worse than
40 x 40 um.

**Cause.** vg is held vdd-referenced by the diode M7 (design review R9), so it carries the
supply ripple; the Miller capacitor C1 (with RZ) from o1 to vg coupled that ripple into
o1, the gate of M6, whose current then moved V_SG(M7) and every copy of vg.

**Fix.** C1 with RZ in series now shunts o1 to vss: o1 stays still, M6's current with it,
and vg follows vdd. The dominant pole stays at o1; RZ's zero gives back phase at the
crossing. Scratch runs of the schematic: PSRR at 1 kHz 53.7 dB tt, 54.3 dB ss -40 C
0.9 V, 42.9 dB ff 125 C 1.32 V; amplifier loop margin 66.4 deg tt, 65.6 slow, 79.9 fast,
62.6 at ss -40 C 0.9 V with bcs passives, 76.8 at ss 125 C 0.9 V, 79.1 at ff 125 C 0.9 V.
The signed figures are the psrr and loop benches' (README).
On the extracted core the wiring capacitance on dp, dn and o1 took 13 deg from those margins
(48 x 48 um: 52.7 deg at tt, extracted); C1 is now 64 x 64 um (6.1 pF): 63.3 deg tt, 60.0 slow,
80.0 fast in the signoff run of README.
