# Gotref: an always-on 400 mV reference hard macro on IHP SG13G2.
#
#   make        netlists of the leaf cells (xschem) and the trim logic (Yosys)
#   make sim    the whole circuit at tt: Vref at each code and the trimmed result
#   make test   measurement tests, then signoff run on every configuration in
#               signoff/, then the pending list
#   make tc-plot  the Vref(T) curve of the tc bench at tt, as doc/vref_tt.png

PYTHON ?= python3
export PDK := ihp-sg13g2

.PHONY: all sim test pytest signoff pending tc-plot clean
all: netlists logic

include mk/xschem.mk
include mk/logic.mk

sim: all
	signoff sim signoff/gotref.toml trim --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration, whole; the last line of each run is its verdict.
signoff: all
	@set -e; for c in signoff/*.toml; do \
		case $$c in *.limits.toml) continue;; esac; \
		echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: pytest signoff pending

tc-plot: all
	signoff sim signoff/gotref.toml tc --corner tt --samples 0
	$(PYTHON) benches/tc_plot.py build/signoff/gotref.sim.tc/spec/tc/tt/tc_curve.csv doc/vref_tt.png

clean:
	rm -rf build
