# PMOS tap switches do not turn on at the slow corner

**Symptom.** Single-switch operating points (ngspice, kit models, one device): a PMOS switch (gate at 0, tap at 0.35 V,
bulk at vdd) has R_on of 3 GOhm (0.3u/0.13u) to 137 MOhm (4u/2u) at ss, 0.9 V, -40 C;
the whole-core transient (schematic, tt, -40 C) charged 2 pF at about 1 nA.

**Cause.** With only the tap voltage (0.35-0.52 V) across its gate, the PMOS sits well
below its threshold (0.47 V at L = 0.13 um, more when cold and slow).

**Fix.** NMOS switches with vdd on the selected gate, the trim decoder's outputs made
active high. L = 0.5 um (lower V_TH than 0.13 um): R_on 2.45 MOhm at the highest slow
tap (0.52 V), 4.9 us into 2 pF; 103 pA of gate current at ff, 1.32 V, 125 C (0.07 mV
on the string; same single-switch runs). An earlier 0.13 um NMOS had 521 MOhm at that tap.
