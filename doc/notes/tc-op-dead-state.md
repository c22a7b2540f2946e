# The tc bench's operating point landed in the dead state at a passive crossing

**Symptom.** `signoff sim benches/crossings.toml tc` at ss, 0.9 V with bcs passives
(extracted core, 2026-12-25) stopped: "tc_sweep: core not running at 15 C (dp 0.0027 V,
vref 0.2121 V)". The points at -40 to 10 C and 20 to 125 C ran (Vref 398.2 to 401.5 mV).
The three row corners (tt, slow, fast) had never shown it.

**Cause.** The bench ran one ngspice operating point a temperature, each solved from
scratch. The self-biased core has a dead dc state besides its running one (design note
"The loop bench's operating point landed in the dead state at one crossing": a transient
from it runs up to the working state), and at 15 C the solver landed there. A bench
artefact, not a start-up failure: the start-up bench's runs at the same crossing settle.

**Fix.** The tc bench takes Vref(T) from one dc sweep of temperature (the model bench's
whole-circuit sweep, now one helper for both): each point starts from the one before, so
the sweep stays on the running state once its first point has found it, and each point is
still checked (dp above 30 mV, Vref 0.3 to 0.5 V). At that crossing every point then ran,
within 1.3 uV of the old operating points where those had run (a scratch comparison on the
same deck); the signoff run's tc figures are unchanged but fast, 58.53 against 58.6 ppm/C.
The bench takes about 20 s a corner instead of minutes, so `make crossings` runs it too
(doc/crossings.md: TC 24.9 to 58.5 ppm/C at the eight crossings).
