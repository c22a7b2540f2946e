# Gotref: an always-on 400 mV reference hard macro on IHP SG13G2.
#
#   make        netlists of the leaf cells (xschem) and the trim logic (Yosys)
#   make sim    the whole circuit at tt: Vref at each code and the trimmed result
#   make test   measurement tests, then signoff run on every configuration in
#               signoff/, the layout rules of our own (make rules), then the pending list
#   make rules  the drawn core's wide-line spaces and LU.b, measured and judged by
#               layout/wide_spacing.py (Gotref specification, §13)
#   make tc-plot  the Vref(T) curves of the tc bench at tt, slow and fast, as doc/vref_tt.png
#   make plots  the datasheet's curves (doc/datasheet.md): tc-plot, then the line, psrr,
#               startup and noise benches at tt, slow and fast and the trim bench over the
#               30-sample mismatch run at tt, drawn by benches/plots.py into doc/ (outside CI)
#   make crossings  each block's shortest bench at the eight crossings of
#               benches/crossings.toml (outside CI, about an hour on two cores), into doc/crossings.md
#   make layout   the drawn core: build/layout/gotref_vcore.gds and doc/gotref_vcore.png,
#               from layout/gotref_vcore.py

PYTHON ?= python3
export PDK := ihp-sg13g2

.PHONY: all sim test pytest signoff rules pending tc-plot plots crossings layout clean
all: netlists logic

include mk/xschem.mk
include mk/logic.mk

sim: all
	signoff sim signoff/gotref.toml trim --corner tt --samples 0

pytest: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration, whole; the last line of each run is its verdict. The drawn core's
# GDS is built first: gotref.toml simulates its extraction, gotref_vcore.toml checks it.
signoff: all layout
	@set -e; for c in signoff/*.toml; do \
		case $$c in *.limits.toml) continue;; esac; \
		echo "== signoff run $$c"; signoff run $$c; done

# The specification's rules of our own (§13), which signoff can't hold as rows (its
# benches must simulate): measured on the drawn core and judged by the script.
rules: layout
	$(PYTHON) layout/wide_spacing.py build/layout/gotref_vcore.gds --cell gotref_vcore --judge

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: pytest signoff rules pending

tc-plot: all layout
	signoff sim signoff/gotref.toml tc --corner tt,slow,fast --samples 0
	$(PYTHON) benches/tc_plot.py doc/vref_tt.png \
		$(foreach c,tt slow fast,build/signoff/gotref.sim.tc/spec/tc/$(c)/tc_curve.csv)

# The datasheet's curves, outside CI (like tc-plot; matplotlib is needed here only): each
# bench run by signoff sim into its own folder, at most three simulations at once, then
# drawn by benches/plots.py, which fails on a missing, garbled or foreign curve. Vref(T)
# is tc-plot's doc/vref_tt.png; the layout picture is make layout's doc/gotref_vcore.png.
PLOTS_CURVES_CMD := signoff sim -j 3 signoff/gotref.toml line psrr startup noise --corner tt,slow,fast --samples 0 --out build/plots/curves
PLOTS_MISMATCH_CMD := signoff sim -j 3 signoff/gotref.toml trim --corner tt --samples 30 --out build/plots/mismatch
plots: tc-plot
	$(PLOTS_CURVES_CMD)
	$(PLOTS_MISMATCH_CMD)
	$(PYTHON) benches/plots.py build/plots/curves build/plots/mismatch doc

# The core's layout script places the kit's PCells, which KLayout loads from the kit.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gotref_vcore.py

# The crossings of the specification (§12), outside CI: each block's shortest bench once
# at eight corners (benches/crossings.toml), at most two simulations at once; every row
# of signoff/gotref.toml on those benches is judged there. A failing run does not stop
# the table: doc/crossings.md records misses and failures with the run's date and command.
CROSSINGS_CORNERS := ss_m40_0v90_wcs,ss_125_0v90_wcs,ff_125_0v90_bcs,ff_m40_1v32_bcs,ss_m40_0v90_bcs,ss_125_0v90_bcs,ff_125_0v90_wcs,ff_m40_1v32_wcs
CROSSINGS_BENCHES := icmr loop branch startup trim tc
CROSSINGS_CMD := signoff sim -j 2 benches/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 --out build/crossings
crossings: all
	rm -rf build/crossings.log
	-$(CROSSINGS_CMD) > build/crossings.log 2>&1
	$(PYTHON) benches/crossings_table.py build/crossings build/crossings.log "$(CROSSINGS_CMD)" doc/crossings.md

clean:
	rm -rf build
