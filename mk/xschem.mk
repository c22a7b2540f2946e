# The six analog leaf cells of Gotref as xschem schematics (xschem/<cell>.sch, with
# the symbol xschem/<cell>.sym), netlisted with the kit's xschemrc. Included by the
# top Makefile; `make netlists` writes build/xschem/<cell>.spice, one .subckt ... .ends
# each, ports in the symbol's pin order (xschem's top-level-is-a-subckt mode).

XSCHEM_DIR   := build/xschem
XSCHEM_CELLS := gotref_ptat gotref_amp gotref_ctat gotref_mirror gotref_startup gotref_rdac
XSCHEM_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM       ?= xschem
XSCHEM_TCL   := set top_is_subckt 1; set undo_type memory

.PHONY: netlists
netlists: $(XSCHEM_CELLS:%=$(XSCHEM_DIR)/%.spice)

# PDK on this machine may name another kit: the netlists are made with this one.
$(XSCHEM_DIR)/%: export PDK := ihp-sg13g2

# xschem keeps its user files in $HOME/.xschem and wants the folder to exist.
# Its raw netlist carries a ** sch_path line around the .subckt; keep only the
# .subckt ... .ends block (with its + continuation lines).
$(XSCHEM_DIR)/%.spice: xschem/%.sch xschem/%.sym $(XSCHEM_RC)
	@mkdir -p $(XSCHEM_DIR) "$$HOME/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) --tcl '$(XSCHEM_TCL)' \
		-o $(CURDIR)/$(XSCHEM_DIR) -N $*.raw.spice $<
	sed -n '/^\.subckt $* /,/^\.ends/p' $(XSCHEM_DIR)/$*.raw.spice \
		| sed '/^\*\*/d;/^\.include /d;/^\.lib /d;/^\.end$$/d' > $@.tmp
	rm -f $(XSCHEM_DIR)/$*.raw.spice
	@grep -q '^\.subckt $* ' $@.tmp && grep -q '^\.ends' $@.tmp \
		|| { echo "$@: no .subckt $* ... .ends in the xschem netlist" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
