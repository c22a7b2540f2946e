# gotref: leaf netlists from xschem, the trim logic through yosys and the stock flow, the
# drawn blocks and the macro from their klayout scripts; signoff judges them.

PYTHON ?= python3
export PDK := ihp-sg13g2

.PHONY: all sim test pytest signoff rules pending tc-plot plots crossings layout model-defaults clean
all: netlists logic

include mk/xschem.mk
include mk/logic.mk

sim: all
	signoff sim signoff/gotref.toml trim --corner tt --samples 0

pytest: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, whole; the last line of each run is its verdict
signoff: all layout
	@set -e; for c in signoff/*.toml; do \
		case $$c in *.limits.toml) continue;; esac; \
		echo "== signoff run $$c"; signoff run $$c; done

# the rules of our own (specification, §13), on the whole macro
rules: layout
	$(PYTHON) layout/wide_spacing.py build/layout/gotref.gds --cell gotref --judge

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: pytest signoff rules pending

tc-plot: all layout
	signoff sim signoff/gotref.toml tc --corner tt,slow,fast --samples 0
	$(PYTHON) benches/tc_plot.py doc/vref_tt.png \
		$(foreach c,tt slow fast,build/signoff/gotref.sim.tc/spec/tc/$(c)/tc_curve.csv)

# the datasheet's curves, outside ci (matplotlib only here)
PLOTS_CURVES_CMD := signoff sim -j 3 signoff/gotref.toml line psrr startup noise --corner tt,slow,fast --samples 0 --out build/plots/curves
PLOTS_MISMATCH_CMD := signoff sim -j 3 signoff/gotref.toml trim --corner tt --samples 30 --out build/plots/mismatch
plots: tc-plot
	$(PLOTS_CURVES_CMD)
	$(PLOTS_MISMATCH_CMD)
	$(PYTHON) benches/plots.py build/plots/curves build/plots/mismatch doc

# the model's built-in parameters: the model bench's file at tt, written into the model
# (the sim's rows on the built-in values may still miss; the file must be there)
model-defaults: all layout
	rm -rf build/model-defaults
	-signoff sim signoff/gotref.toml model --corner tt --samples 0 --out build/model-defaults
	$(PYTHON) model/defaults.py build/model-defaults/spec/model/tt/gotref_model.params

# the kit's pcells load from the kit; the macro places the routed trim block
LAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
layout: logic
	$(LAYOUT_RUN) layout/gotref_vcore.py
	$(LAYOUT_RUN) layout/gotref_startup.py
	$(LAYOUT_RUN) layout/gotref_rdac.py
	$(LAYOUT_RUN) layout/gotref.py

# the crossings (specification, §12), outside ci; a failing run still goes in the table
CROSSINGS_CORNERS := ss_m40_0v90_wcs,ss_125_0v90_wcs,ff_125_0v90_bcs,ff_m40_1v32_bcs,ss_m40_0v90_bcs,ss_125_0v90_bcs,ff_125_0v90_wcs,ff_m40_1v32_wcs
CROSSINGS_BENCHES := icmr loop branch startup trim tc
CROSSINGS_CMD := signoff sim -j 2 benches/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 --out build/crossings
crossings: all
	rm -rf build/crossings.log
	-$(CROSSINGS_CMD) > build/crossings.log 2>&1
	$(PYTHON) benches/crossings_table.py build/crossings build/crossings.log "$(CROSSINGS_CMD)" doc/crossings.md

clean:
	rm -rf build
