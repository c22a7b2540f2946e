# Benches that broke when the core became extracted

**Symptom.** signoff run, 2026-12-25, with gotref_vcore's layout key: the icmr bench failed
at every corner ("vector xdut.xcore.xvcore.xamp.n1 is not available"); after dp became a
port of gotref_vcore, every bench failed on the missing vector v(xdut.xcore.xvcore.dp); on
a clean clone, `make test` failed in pytest because a bench test read the trim logic's
netlist before anything was built.

**Cause.** The extracted core is flat: a net inside a leaf is named x1_n (xamp_n1), and
signoff does not map a deep probe (xdut.xcore.xvcore.xamp.n1) to it. A subcircuit port has
no node of its own inside the instance: the node is the parent's (xdut.xcore.dp). `make
test` ran pytest before `make all`.

**Fix.** icmr reads xamp_n1 and xamp_o1 by their extracted names (its header says so); the
benches probe dp as v(xdut.xcore.dp); the Makefile's pytest target depends on the build.
