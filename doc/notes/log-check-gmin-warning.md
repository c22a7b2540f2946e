# The log check rejected operating points that had converged

**Symptom.** loop bench (signoff sim, schematic), slow: the run failed on "Warning:
singular matrix: check node xamp.oz" although the operating point then converged and
the later analyses ran.

**Cause.** The ngspice log check failed on any line holding "singular matrix"; ngspice
prints that warning during gmin stepping, from which it recovers.

**Fix.** The warning form alone no longer fails a run; an unsolved matrix still ends in
an error or an aborted analysis, which the check catches, and every bench also checks
that the core runs (dp above 30 mV). tests/test_meas.py holds both forms.

**Again, on the extracted core.** tc bench, slow (signoff run, 2026-12-25): the run failed on
"OSDI(debug) n.xdut.xcore.xWarning: singular matrix", the warning printed into the middle of
a model's debug line (two output streams interleaved), after which source stepping
converged. The check now recognises the warning anywhere in a line; tests/test_meas.py
holds the interleaved form and a fatal one.
