# Core fell back to zero current after the start-up released it

**Symptom.** Whole-core transient (schematic), tt, -40 C, 10 us supply ramp: the start-up pulled vg, the
core came up, and a few microseconds after the start-up let go, dp and dn fell to 0
and stayed there; Vref drifted to a wrong value (first cut, C1 from o1 to vss).

**Cause.** With C1 to ground, the amplifier had driven o1 low while the core ran above
its operating point; on release vg rose through its diode master faster than o1 could
follow, the currents (and with them the amplifier's own tail, a copy of vg) collapsed,
and the nearly current-free amplifier slewed o1 back at picoamperes into 2.4 pF.

**Fix.** C1 as a Miller capacitor from o1 to vg: a rising vg lifts o1 with it, so M6
holds vg at release. The same change needed a nulling resistor (design note: amplifier
loop with 4 degrees of phase margin). Left open: at ss, -40 C the first power-up still overshoots and
recovers in about 110 us (startup bench in signoff run signoff/gotref.toml, 2026-12-25, schematic, slow, 10 us
ramp: 125.5 us against 200 us). The trim bench first compared code 0 at 140-150 us,
within that recovery, and failed at slow; it now switches the code at 300 us.
