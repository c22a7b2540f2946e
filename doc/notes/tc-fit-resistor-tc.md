# A TC fit of 66 ppm/C gave 234 ppm/C in the circuit

**Symptom.** Weights fitted on the copies' currents alone promised 66 ppm/C; the
string built from them gave 234 ppm/C (operating-point sweep of the whole core,
schematic, tt, code 13).

**Cause.** Vref is the currents times the string's resistance, whose own +170 ppm/K
(2.8 % over the range) the fit had left out; and a P-copy size of an earlier fit was
carried into the next one.

**Fix.** The fit multiplies by a reference rppd's resistance at each temperature and is
done on the cells as drawn. The measured curve is the tc bench's, never the fit's.
