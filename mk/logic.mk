# The trim logic: rtl/gotref_trim.sv synthesised to the kit's standard cells, then
# written as a transistor-level SPICE subcircuit (build/logic/gotref_trim.spice)
# with the kit's cell netlists. Included by the top Makefile; `make logic` builds it.
#
#   .subckt gotref_trim vdd vss trim4 trim3 trim2 trim1 trim0 tap0 tap1 ... tap31
#
# tapK is the active-high gate drive of tap switch K (tap[K] in the RTL).

LOGIC_DIR     := build/logic
LOGIC_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_CELLS   := $(LOGIC_KIT)/spice/sg13g2_stdcell.spice
LOGIC_LIBERTY := $(LOGIC_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_PINS    := vdd vss trim4 trim3 trim2 trim1 trim0 $(addprefix tap,$(shell seq 0 31))
PYTHON        ?= python3

.PHONY: logic
logic: $(LOGIC_DIR)/gotref_trim.spice

# PDK on this machine may name another kit: the logic's recipes run with this one.
$(LOGIC_DIR)/%: export PDK := ihp-sg13g2

# One Yosys run writes the gate-level Verilog, the JSON and the cell count together.
$(LOGIC_DIR)/gotref_trim.json $(LOGIC_DIR)/gotref_trim.v $(LOGIC_DIR)/gotref_trim.stat &: \
		rtl/gotref_trim.sv flow/gotref_trim_synth.tcl $(LOGIC_LIBERTY)
	@mkdir -p $(LOGIC_DIR)
	LOGIC_DIR=$(LOGIC_DIR) yosys -q -l $(LOGIC_DIR)/gotref_trim_synth.log -c flow/gotref_trim_synth.tcl

$(LOGIC_DIR)/gotref_trim.spice: $(LOGIC_DIR)/gotref_trim.json flow/spice_pins.py $(LOGIC_CELLS)
	$(PYTHON) flow/spice_pins.py $< $(LOGIC_CELLS) $@.tmp --top gotref_trim \
		--pins "$(LOGIC_PINS)" --source rtl/gotref_trim.sv \
		|| { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
