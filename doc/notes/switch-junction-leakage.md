# Off tap switches leaked into the string when hot

**Symptom.** Vref(T) rose 7 mV more than the fit of the copies' currents at 125 C.

**Cause.** 31 off PMOS switches (2u wide), wells at vdd: about 120 pA per drain and
source junction at 125 C, some 8 nA into the string.

**Fix.** Minimum-width switches (0.3 um), later NMOS with bulk at vss (0.3 pA off).
