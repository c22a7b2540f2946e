# Off tap switches leaked into the string when hot

**Symptom.** Operating-point sweep of the whole core (schematic, tt): Vref(T) rose 7 mV
more at 125 C than the copies' measured currents times the string predicted.

**Cause.** 31 off PMOS switches (2u wide), wells at vdd: about 120 pA per drain and
source junction at 125 C (single-switch operating point), some 8 nA into the string.

**Fix.** Minimum-width switches (0.3 um), later NMOS with bulk at vss (0.3 pA off).
