# =============================================================================
# Makefile                  build, run and check tubule-deskew
# =============================================================================

SHELL      := bash
PDK        ?= ihp-sg13g2
export PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
NETDIR     := $(BUILD)/netlist

CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl loop test check clean

all: netlist rtl

# -----------------------------------------------------------------------------
# xschem netlists
# -----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 10 in batch mode even when it writes a good netlist, so its
# exit code is ignored and the netlist itself is checked. The top cell's
# .subckt lines come out commented and are restored for plain decks.
$(NETDIR)/%.spice: cells/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	@rm -f $(NETDIR)/$*.raw.spice
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(NETDIR)) -N $*.raw.spice $(abspath $<) > $(NETDIR)/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $(NETDIR)/$*.raw.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q 'IS MISSING' $(NETDIR)/$*.raw.spice || { grep 'IS MISSING' $(NETDIR)/$*.raw.spice; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(NETDIR)/$*.raw.spice > $@

# -----------------------------------------------------------------------------
# Logic for co-simulation
# -----------------------------------------------------------------------------

RTL        := $(wildcard rtl/*.sv)

rtl: $(BUILD)/rtl/deskew_cosim.vvp

$(BUILD)/rtl/deskew_cosim.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s deskew_cosim -o $@ $(RTL)

# -----------------------------------------------------------------------------
# Main job: closed loop at typical, with its lock plot
# -----------------------------------------------------------------------------

loop: all
	python3 benches/loop.py --corner tt --plot doc/loop_lock.png

# -----------------------------------------------------------------------------
# Tests, then signoff on every configuration
# -----------------------------------------------------------------------------

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	python3 -m pytest -q tests
	bash tests/logic/run.sh

check: test
	@echo "----- signoff/pending -----"; cat signoff/pending; echo "---------------------------"
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
